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
      value : 1431.76;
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
            "0.165275, 0.168491, 0.170753, 0.174485, 0.180714, 0.191081, 0.208305", \
            "0.189583, 0.192885, 0.19518, 0.198946, 0.205302, 0.215819, 0.233281", \
            "0.21246, 0.215789, 0.218086, 0.221871, 0.228244, 0.238805, 0.25635", \
            "0.259373, 0.262893, 0.265324, 0.269316, 0.275858, 0.286243, 0.303649", \
            "0.331006, 0.335385, 0.338408, 0.343371, 0.351573, 0.364967, 0.386583", \
            "0.431475, 0.437305, 0.441327, 0.447939, 0.458814, 0.476512, 0.504909", \
            "0.562914, 0.570933, 0.57645, 0.585485, 0.600406, 0.624629, 0.663452" \
          );
        }
        rise_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.188166, 0.192787, 0.195899, 0.201123, 0.209794, 0.22462, 0.249275", \
            "0.188086, 0.192614, 0.195747, 0.20103, 0.209857, 0.224476, 0.249421", \
            "0.188904, 0.193181, 0.196215, 0.201216, 0.209779, 0.224019, 0.248831", \
            "0.20615, 0.210108, 0.212709, 0.217351, 0.224963, 0.238074, 0.260672", \
            "0.258906, 0.26242, 0.265007, 0.26906, 0.276635, 0.289024, 0.308846", \
            "0.351722, 0.355955, 0.358889, 0.36355, 0.372091, 0.386129, 0.409353", \
            "0.50302, 0.50883, 0.512816, 0.519233, 0.529739, 0.547372, 0.576134" \
          );
        }
        cell_fall (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.735722, 0.739639, 0.742333, 0.746767, 0.754158, 0.76633, 0.786293", \
            "0.761478, 0.765387, 0.768072, 0.772501, 0.779884, 0.792043, 0.811995", \
            "0.787735, 0.791624, 0.794326, 0.798736, 0.806084, 0.818215, 0.838122", \
            "0.842085, 0.845956, 0.848613, 0.852997, 0.860309, 0.872362, 0.89216", \
            "0.95057, 0.95441, 0.957047, 0.961398, 0.968655, 0.980615, 1.00027", \
            "1.13737, 1.14116, 1.14377, 1.14807, 1.15525, 1.16708, 1.18656", \
            "1.44485, 1.4494, 1.45252, 1.45766, 1.46626, 1.48039, 1.50357" \
          );
        }
        fall_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.215334, 0.219247, 0.222037, 0.22699, 0.234635, 0.247973, 0.270251", \
            "0.215665, 0.219494, 0.222456, 0.227352, 0.234947, 0.248171, 0.270521", \
            "0.215865, 0.21988, 0.22253, 0.227434, 0.235297, 0.248579, 0.270643", \
            "0.215975, 0.219813, 0.222797, 0.227738, 0.23527, 0.248512, 0.270861", \
            "0.215903, 0.219704, 0.222838, 0.227714, 0.235357, 0.248448, 0.270889", \
            "0.215314, 0.219211, 0.222104, 0.227027, 0.234514, 0.247871, 0.270092", \
            "0.252367, 0.256918, 0.26039, 0.265837, 0.274781, 0.28963, 0.314494" \
          );
        }
      }
      timing () {
        related_pin : "GLOBAL_EN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.754523, 0.76216, 0.767556, 0.776362, 0.791235, 0.816072, 0.857566", \
            "0.788151, 0.795786, 0.801187, 0.810003, 0.82487, 0.849712, 0.891212", \
            "0.821659, 0.829313, 0.834702, 0.843541, 0.858408, 0.883257, 0.92477", \
            "0.884303, 0.891975, 0.897339, 0.90622, 0.921078, 0.945923, 0.987503", \
            "0.986873, 0.994555, 0.999883, 1.00872, 1.02357, 1.04841, 1.08991", \
            "1.1306, 1.13819, 1.14349, 1.15225, 1.16703, 1.19171, 1.23312", \
            "1.31446, 1.32214, 1.32742, 1.3361, 1.35063, 1.37499, 1.41607" \
          );
        }
        rise_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.562029, 0.569354, 0.574081, 0.581126, 0.593605, 0.611334, 0.638528", \
            "0.562296, 0.569573, 0.574153, 0.580988, 0.59382, 0.611778, 0.639057", \
            "0.563019, 0.569381, 0.574573, 0.582406, 0.593319, 0.611507, 0.638579", \
            "0.569078, 0.576453, 0.581464, 0.588963, 0.601791, 0.620907, 0.647566", \
            "0.593338, 0.601407, 0.606649, 0.614617, 0.629425, 0.652788, 0.687179", \
            "0.631967, 0.639566, 0.64531, 0.654154, 0.668847, 0.693495, 0.735019", \
            "0.684342, 0.691939, 0.696904, 0.705803, 0.720293, 0.744795, 0.785877" \
          );
        }
        cell_fall (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "1.06387, 1.06759, 1.07017, 1.07442, 1.08146, 1.09312, 1.11228", \
            "1.0944, 1.09811, 1.1007, 1.10495, 1.11199, 1.12364, 1.1428", \
            "1.12512, 1.12884, 1.13142, 1.13567, 1.14272, 1.15437, 1.17353", \
            "1.18755, 1.19127, 1.19385, 1.1981, 1.20514, 1.2168, 1.23596", \
            "1.3094, 1.31311, 1.3157, 1.31995, 1.32699, 1.33864, 1.3578", \
            "1.50402, 1.50774, 1.51033, 1.51457, 1.52162, 1.53327, 1.55243", \
            "1.77199, 1.77569, 1.77826, 1.78251, 1.78958, 1.80123, 1.8204" \
          );
        }
        fall_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.217422, 0.221428, 0.22408, 0.228961, 0.236669, 0.249889, 0.271752", \
            "0.217421, 0.221429, 0.224082, 0.22896, 0.236672, 0.249888, 0.271751", \
            "0.217424, 0.221427, 0.224076, 0.228963, 0.236664, 0.24989, 0.271753", \
            "0.217426, 0.221433, 0.224084, 0.228965, 0.236673, 0.249893, 0.271755", \
            "0.217441, 0.221445, 0.224096, 0.228979, 0.236683, 0.249906, 0.271767", \
            "0.217488, 0.221455, 0.224083, 0.229024, 0.236654, 0.249946, 0.271805", \
            "0.217463, 0.221777, 0.224705, 0.229273, 0.237259, 0.250173, 0.271958" \
          );
        }
      }
      timing () {
        related_pin : "ODT_EN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.514982, 0.522972, 0.528517, 0.537636, 0.552977, 0.578492, 0.621077", \
            "0.548377, 0.556301, 0.561845, 0.571041, 0.586341, 0.611873, 0.654394", \
            "0.579533, 0.587499, 0.593058, 0.602148, 0.617488, 0.643009, 0.685582", \
            "0.62849, 0.636462, 0.641947, 0.651164, 0.666461, 0.691975, 0.734467", \
            "0.696743, 0.7047, 0.710215, 0.71938, 0.734695, 0.760207, 0.80269", \
            "0.786132, 0.794088, 0.799659, 0.808826, 0.824146, 0.849648, 0.89216", \
            "0.898417, 0.906753, 0.912514, 0.921969, 0.93764, 0.963461, 1.00612" \
          );
        }
        rise_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.454943, 0.465973, 0.473754, 0.48599, 0.50778, 0.54262, 0.600484", \
            "0.454525, 0.465823, 0.473314, 0.485259, 0.507804, 0.541419, 0.600278", \
            "0.45492, 0.465521, 0.473506, 0.486037, 0.507164, 0.542788, 0.600531", \
            "0.456454, 0.467516, 0.47484, 0.487002, 0.509002, 0.54281, 0.601078", \
            "0.463013, 0.473552, 0.480536, 0.493011, 0.513703, 0.547517, 0.604062", \
            "0.472753, 0.483124, 0.490391, 0.502357, 0.522429, 0.555895, 0.611904", \
            "0.479454, 0.49042, 0.497671, 0.510007, 0.53009, 0.564173, 0.621815" \
          );
        }
        cell_fall (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.513678, 0.520123, 0.524581, 0.531907, 0.544058, 0.564518, 0.598065", \
            "0.542957, 0.549291, 0.553679, 0.560981, 0.573331, 0.593577, 0.627438", \
            "0.569866, 0.576318, 0.580779, 0.588108, 0.600264, 0.620684, 0.654244", \
            "0.615888, 0.622275, 0.626696, 0.633968, 0.646213, 0.666646, 0.700393", \
            "0.683486, 0.68984, 0.694243, 0.701618, 0.713988, 0.734276, 0.768242", \
            "0.779857, 0.78627, 0.790712, 0.798016, 0.810405, 0.830797, 0.864829", \
            "0.918815, 0.925299, 0.929783, 0.93715, 0.94937, 0.969941, 1.00398" \
          );
        }
        fall_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.345257, 0.352905, 0.358067, 0.367964, 0.384489, 0.409458, 0.452825", \
            "0.344276, 0.353185, 0.359065, 0.368323, 0.382875, 0.41008, 0.453523", \
            "0.345011, 0.352736, 0.35794, 0.36735, 0.384073, 0.408808, 0.452223", \
            "0.344178, 0.352151, 0.358444, 0.368268, 0.383492, 0.410264, 0.453324", \
            "0.345619, 0.353825, 0.359305, 0.368044, 0.384981, 0.410722, 0.454226", \
            "0.345321, 0.353574, 0.360112, 0.370275, 0.385957, 0.411396, 0.455523", \
            "0.344051, 0.352593, 0.358296, 0.367616, 0.384838, 0.411716, 0.45668" \
          );
        }
      }
      timing () {
        related_pin : "BIT_CAL_P";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.895664, 0.911748, 0.922944, 0.941423, 0.972303, 1.02372, 1.1093", \
            "0.928783, 0.944874, 0.956074, 0.97456, 1.00545, 1.05688, 1.14245", \
            "0.962104, 0.978191, 0.989387, 1.00787, 1.03878, 1.09022, 1.17584", \
            "1.02075, 1.03682, 1.04802, 1.0665, 1.09741, 1.14888, 1.23454", \
            "1.10295, 1.11906, 1.13028, 1.14879, 1.17973, 1.23126, 1.31703", \
            "1.21018, 1.22632, 1.23757, 1.25611, 1.28711, 1.33869, 1.42455", \
            "1.34304, 1.35919, 1.37045, 1.38901, 1.42004, 1.47167, 1.55762" \
          );
        }
        rise_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.980722, 1.00165, 1.01729, 1.04329, 1.08527, 1.15537, 1.2751", \
            "0.980958, 1.00214, 1.01722, 1.04355, 1.08503, 1.15601, 1.27486", \
            "0.98107, 1.00199, 1.01773, 1.04373, 1.08577, 1.15571, 1.27556", \
            "0.981306, 1.00198, 1.01832, 1.04394, 1.08651, 1.15665, 1.27625", \
            "0.981319, 1.00327, 1.0192, 1.04422, 1.0873, 1.158, 1.27725", \
            "0.982693, 1.00469, 1.01934, 1.04506, 1.08732, 1.15904, 1.27613", \
            "0.982601, 1.00555, 1.02121, 1.04587, 1.08911, 1.15834, 1.27702" \
          );
        }
        cell_fall (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.507815, 0.513936, 0.518171, 0.525135, 0.536694, 0.55624, 0.588436", \
            "0.537463, 0.543541, 0.547806, 0.554812, 0.566431, 0.585877, 0.618033", \
            "0.567858, 0.57394, 0.578152, 0.585079, 0.596724, 0.616214, 0.648526", \
            "0.621108, 0.627207, 0.63143, 0.638374, 0.64996, 0.66951, 0.701792", \
            "0.699349, 0.705438, 0.709655, 0.71659, 0.728255, 0.74775, 0.78008", \
            "0.809647, 0.815665, 0.819883, 0.826948, 0.838652, 0.857994, 0.890363", \
            "0.965954, 0.972097, 0.976348, 0.983336, 0.994934, 1.01451, 1.04683" \
          );
        }
        fall_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.327442, 0.33464, 0.340572, 0.35065, 0.366147, 0.39157, 0.434482", \
            "0.327954, 0.335448, 0.340507, 0.349938, 0.366197, 0.391007, 0.434114", \
            "0.326681, 0.335206, 0.341295, 0.350818, 0.365655, 0.391874, 0.434564", \
            "0.327009, 0.334843, 0.341081, 0.350804, 0.365879, 0.391801, 0.43458", \
            "0.326849, 0.335534, 0.341278, 0.350338, 0.364979, 0.391814, 0.434403", \
            "0.328254, 0.335955, 0.341139, 0.34945, 0.365348, 0.390494, 0.433656", \
            "0.327318, 0.335647, 0.34175, 0.351286, 0.366105, 0.392257, 0.434858" \
          );
        }
      }
      internal_power () {
        related_pin : "DATA_IN";
        rise_power (POWER_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.158166, 0.158217, 0.158252, 0.158309, 0.1584, 0.158545, 0.158763", \
            "0.156436, 0.156507, 0.156555, 0.156633, 0.15676, 0.156958, 0.157255", \
            "0.155474, 0.155546, 0.155596, 0.155677, 0.155809, 0.156016, 0.156331", \
            "0.154556, 0.154621, 0.154666, 0.15474, 0.154859, 0.155051, 0.155347", \
            "0.154375, 0.154423, 0.154456, 0.15451, 0.1546, 0.154746, 0.154975", \
            "0.156953, 0.156962, 0.156969, 0.156981, 0.157002, 0.157039, 0.157101", \
            "0.166817, 0.166765, 0.166729, 0.166672, 0.16658, 0.166436, 0.166217" \
          );
        }
        fall_power (POWER_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.0719507, 0.0720177, 0.0720636, 0.072138, 0.0722586, 0.0724493, 0.0727402", \
            "0.0708198, 0.0708826, 0.0709258, 0.0709961, 0.0711109, 0.071294, 0.0715777", \
            "0.0701687, 0.0702263, 0.0702658, 0.0703305, 0.0704364, 0.0706064, 0.0708725", \
            "0.0694998, 0.0695488, 0.0695825, 0.0696375, 0.069728, 0.0698738, 0.0701039", \
            "0.069081, 0.0691207, 0.0691479, 0.0691924, 0.069265, 0.0693816, 0.0695646", \
            "0.0700328, 0.07006, 0.0700787, 0.0701091, 0.0701586, 0.0702377, 0.0703612", \
            "0.0734575, 0.0734761, 0.0734888, 0.0735095, 0.073543, 0.0735963, 0.0736788" \
          );
        }
      }
      internal_power () {
        related_pin : "GLOBAL_EN";
        rise_power (POWER_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.162006, 0.161977, 0.161958, 0.161926, 0.161873, 0.161785, 0.161624", \
            "0.161545, 0.161517, 0.161498, 0.161467, 0.161417, 0.161337, 0.161202", \
            "0.161376, 0.161349, 0.16133, 0.161301, 0.161254, 0.16118, 0.161061", \
            "0.161351, 0.161325, 0.161308, 0.161281, 0.161237, 0.161169, 0.161067", \
            "0.162052, 0.162027, 0.162011, 0.161984, 0.161941, 0.161875, 0.161779", \
            "0.164697, 0.164672, 0.164655, 0.164628, 0.164585, 0.164518, 0.16442", \
            "0.171229, 0.171205, 0.171189, 0.171162, 0.171119, 0.171052, 0.170951" \
          );
        }
        fall_power (POWER_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.0821181, 0.0821244, 0.0821287, 0.0821356, 0.0821467, 0.0821642, 0.0821905", \
            "0.081679, 0.0816852, 0.0816895, 0.0816964, 0.0817075, 0.081725, 0.0817513", \
            "0.0815229, 0.0815291, 0.0815334, 0.0815403, 0.0815514, 0.0815689, 0.0815952", \
            "0.081485, 0.0814913, 0.0814956, 0.0815025, 0.0815137, 0.0815312, 0.0815577", \
            "0.081957, 0.0819632, 0.0819674, 0.0819743, 0.0819853, 0.0820028, 0.0820293", \
            "0.0840276, 0.0840336, 0.0840376, 0.0840442, 0.0840549, 0.0840718, 0.0840979", \
            "0.0898185, 0.089824, 0.0898277, 0.0898338, 0.0898437, 0.0898596, 0.0898842" \
          );
        }
      }
      internal_power () {
        related_pin : "ODT_EN";
        rise_power (POWER_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.14326, 0.143264, 0.143267, 0.143272, 0.143279, 0.143287, 0.143286", \
            "0.142393, 0.142397, 0.1424, 0.142404, 0.142411, 0.142421, 0.142429", \
            "0.142105, 0.142109, 0.142112, 0.142116, 0.142123, 0.142134, 0.142146", \
            "0.142114, 0.142118, 0.142121, 0.142125, 0.142131, 0.142141, 0.142156", \
            "0.142886, 0.14289, 0.142893, 0.142898, 0.142905, 0.142915, 0.142931", \
            "0.145489, 0.145494, 0.145497, 0.145502, 0.145511, 0.145523, 0.145541", \
            "0.152078, 0.152084, 0.152088, 0.152094, 0.152104, 0.152119, 0.152141" \
          );
        }
        fall_power (POWER_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.0944667, 0.0944761, 0.0944824, 0.0944924, 0.094508, 0.0945316, 0.0945651", \
            "0.0932278, 0.0932375, 0.0932439, 0.0932542, 0.0932703, 0.0932945, 0.0933288", \
            "0.092639, 0.0926488, 0.0926553, 0.0926658, 0.0926821, 0.0927067, 0.0927415", \
            "0.0919183, 0.0919284, 0.0919353, 0.0919461, 0.0919631, 0.0919886, 0.0920247", \
            "0.0918163, 0.0918268, 0.0918339, 0.0918451, 0.0918627, 0.0918891, 0.0919265", \
            "0.0935417, 0.0935533, 0.093561, 0.0935734, 0.0935928, 0.0936221, 0.0936639", \
            "0.0990983, 0.0991124, 0.0991219, 0.099137, 0.0991609, 0.0991972, 0.0992492" \
          );
        }
      }
      internal_power () {
        related_pin : "BIT_CAL_P";
        rise_power (POWER_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.102598, 0.102436, 0.102311, 0.102081, 0.101628, 0.10066, 0.0983761", \
            "0.102645, 0.10253, 0.102441, 0.102277, 0.101946, 0.101225, 0.0994631", \
            "0.102766, 0.102686, 0.102623, 0.102505, 0.102265, 0.101729, 0.100376", \
            "0.103025, 0.102987, 0.102956, 0.102898, 0.102777, 0.102492, 0.101723", \
            "0.103497, 0.10349, 0.103485, 0.103473, 0.103447, 0.103377, 0.103157", \
            "0.104489, 0.104491, 0.104492, 0.104494, 0.104497, 0.104499, 0.104493", \
            "0.106736, 0.106739, 0.106742, 0.106745, 0.10675, 0.106758, 0.10677" \
          );
        }
        fall_power (POWER_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.0250883, 0.0250995, 0.025107, 0.0251189, 0.0251377, 0.0251658, 0.0252056", \
            "0.0249006, 0.0249119, 0.0249194, 0.0249313, 0.0249501, 0.0249782, 0.0250181", \
            "0.024843, 0.0248543, 0.0248619, 0.0248739, 0.0248927, 0.0249211, 0.0249612", \
            "0.0248675, 0.0248793, 0.0248872, 0.0248998, 0.0249196, 0.0249494, 0.0249917", \
            "0.0251433, 0.0251559, 0.0251643, 0.0251778, 0.0251989, 0.0252308, 0.0252762", \
            "0.0259813, 0.0259952, 0.0260046, 0.0260195, 0.026043, 0.0260786, 0.0261297", \
            "0.02809, 0.0281056, 0.0281161, 0.0281329, 0.0281596, 0.0282003, 0.0282593" \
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
            "0.828642, 0.831208, 0.83299, 0.835929, 0.840828, 0.849045, 0.862639", \
            "0.851701, 0.854248, 0.856017, 0.85899, 0.863944, 0.872132, 0.885751", \
            "0.87378, 0.876349, 0.878134, 0.881076, 0.88598, 0.8942, 0.907803", \
            "0.919367, 0.921933, 0.923716, 0.926656, 0.931555, 0.939811, 0.953396", \
            "1.01324, 1.01581, 1.0176, 1.02054, 1.02548, 1.03375, 1.04735", \
            "1.18884, 1.19141, 1.19323, 1.19623, 1.20123, 1.20948, 1.22324", \
            "1.49492, 1.49801, 1.50016, 1.50371, 1.50965, 1.51949, 1.53573" \
          );
        }
        rise_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.283816, 0.286873, 0.28921, 0.293263, 0.299719, 0.310048, 0.328203", \
            "0.283888, 0.287317, 0.289639, 0.293371, 0.299354, 0.310508, 0.327954", \
            "0.28387, 0.286934, 0.289228, 0.293292, 0.299764, 0.310052, 0.328259", \
            "0.283582, 0.287077, 0.289518, 0.293432, 0.299682, 0.310352, 0.327882", \
            "0.283629, 0.287188, 0.289595, 0.293456, 0.299627, 0.310453, 0.327734", \
            "0.283781, 0.28716, 0.289449, 0.293131, 0.29922, 0.310338, 0.32794", \
            "0.329971, 0.333655, 0.33626, 0.340429, 0.34706, 0.358309, 0.376666" \
          );
        }
        cell_fall (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.155792, 0.15732, 0.15838, 0.160127, 0.163039, 0.167923, 0.176032", \
            "0.183057, 0.18459, 0.185655, 0.187412, 0.190379, 0.195281, 0.203468", \
            "0.209875, 0.211431, 0.21251, 0.214288, 0.217249, 0.222211, 0.230448", \
            "0.264203, 0.265834, 0.266965, 0.268829, 0.271932, 0.276963, 0.285181", \
            "0.354043, 0.356126, 0.357572, 0.359945, 0.363889, 0.370391, 0.381028", \
            "0.488242, 0.491122, 0.493103, 0.496365, 0.501802, 0.51072, 0.52528", \
            "0.679356, 0.683424, 0.686239, 0.690877, 0.698607, 0.711278, 0.731972" \
          );
        }
        fall_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.175337, 0.177327, 0.178779, 0.181128, 0.185118, 0.191767, 0.202872", \
            "0.175145, 0.177191, 0.178582, 0.180999, 0.184959, 0.191607, 0.202765", \
            "0.176006, 0.177944, 0.17934, 0.181583, 0.185427, 0.191845, 0.202657", \
            "0.190844, 0.192621, 0.19391, 0.195974, 0.199512, 0.205416, 0.215192", \
            "0.241148, 0.24274, 0.243808, 0.24573, 0.249093, 0.254592, 0.26347", \
            "0.338864, 0.340801, 0.342184, 0.34451, 0.348233, 0.354363, 0.365046", \
            "0.503677, 0.506211, 0.508044, 0.511272, 0.51647, 0.525015, 0.539115" \
          );
        }
      }
      timing () {
        related_pin : "GLOBAL_EN";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "1.07326, 1.07572, 1.07743, 1.08024, 1.08494, 1.09279, 1.10585", \
            "1.10386, 1.10631, 1.10801, 1.11082, 1.11553, 1.12342, 1.13646", \
            "1.13452, 1.13697, 1.13867, 1.14148, 1.14619, 1.15409, 1.16712", \
            "1.19695, 1.1994, 1.20109, 1.2039, 1.20865, 1.21652, 1.22959", \
            "1.32047, 1.32293, 1.32463, 1.32745, 1.33215, 1.34001, 1.35308", \
            "1.53147, 1.53391, 1.53562, 1.53844, 1.54315, 1.55095, 1.564", \
            "1.83917, 1.84159, 1.8433, 1.8461, 1.85078, 1.85854, 1.87153" \
          );
        }
        rise_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.285221, 0.288262, 0.290625, 0.294661, 0.301104, 0.311302, 0.329543", \
            "0.285033, 0.28845, 0.290889, 0.294805, 0.301069, 0.311611, 0.329303", \
            "0.285072, 0.288404, 0.290859, 0.294799, 0.3011, 0.311544, 0.32935", \
            "0.285196, 0.28866, 0.291008, 0.294783, 0.30084, 0.311798, 0.328867", \
            "0.285235, 0.288282, 0.290606, 0.294651, 0.301108, 0.311272, 0.329556", \
            "0.28545, 0.288661, 0.290845, 0.29437, 0.301042, 0.311659, 0.329667", \
            "0.283071, 0.286244, 0.288403, 0.291888, 0.298536, 0.309023, 0.326896" \
          );
        }
        cell_fall (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.537124, 0.541428, 0.544407, 0.549311, 0.55738, 0.569812, 0.586349", \
            "0.578579, 0.583009, 0.586084, 0.591115, 0.599236, 0.611044, 0.627231", \
            "0.614442, 0.618929, 0.622035, 0.627105, 0.635181, 0.646851, 0.663023", \
            "0.675115, 0.679707, 0.682891, 0.688138, 0.696759, 0.709669, 0.726948", \
            "0.761075, 0.7658, 0.769058, 0.774408, 0.783441, 0.798475, 0.823135", \
            "0.879225, 0.883834, 0.887025, 0.892292, 0.901197, 0.915848, 0.940216", \
            "1.03829, 1.04291, 1.04617, 1.05151, 1.06048, 1.07538, 1.10019" \
          );
        }
        fall_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.4288, 0.431037, 0.432557, 0.435013, 0.439383, 0.446581, 0.45881", \
            "0.424986, 0.427114, 0.428621, 0.431038, 0.435136, 0.441911, 0.453365", \
            "0.424169, 0.426259, 0.427674, 0.430061, 0.434101, 0.440812, 0.451861", \
            "0.428179, 0.430235, 0.431625, 0.433953, 0.437953, 0.444555, 0.455465", \
            "0.448248, 0.450351, 0.451773, 0.454133, 0.458203, 0.464967, 0.476259", \
            "0.483222, 0.485263, 0.48675, 0.489125, 0.49306, 0.499586, 0.510393", \
            "0.543778, 0.54667, 0.548629, 0.551701, 0.556529, 0.563857, 0.574928" \
          );
        }
      }
      timing () {
        related_pin : "ODT_EN";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.510579, 0.513842, 0.516106, 0.519834, 0.526039, 0.536314, 0.55403", \
            "0.532026, 0.535255, 0.537497, 0.541208, 0.547719, 0.558406, 0.575856", \
            "0.55652, 0.559803, 0.56218, 0.566088, 0.572568, 0.583216, 0.60063", \
            "0.609427, 0.612733, 0.615027, 0.618806, 0.625094, 0.635592, 0.653522", \
            "0.707776, 0.711047, 0.713424, 0.717333, 0.72382, 0.734494, 0.75198", \
            "0.859728, 0.863072, 0.865437, 0.869327, 0.875786, 0.886426, 0.903876", \
            "1.08012, 1.08344, 1.08574, 1.08954, 1.09585, 1.10628, 1.12376" \
          );
        }
        rise_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.391631, 0.396233, 0.399359, 0.404401, 0.412521, 0.425891, 0.450126", \
            "0.391296, 0.395354, 0.398129, 0.403858, 0.41305, 0.42731, 0.449826", \
            "0.391052, 0.395334, 0.398776, 0.404298, 0.41314, 0.426912, 0.4506", \
            "0.392017, 0.396599, 0.399711, 0.404729, 0.412808, 0.426234, 0.45035", \
            "0.391935, 0.395793, 0.398525, 0.404074, 0.412919, 0.426652, 0.448908", \
            "0.391242, 0.395459, 0.398391, 0.403588, 0.411906, 0.425294, 0.447763", \
            "0.397579, 0.401715, 0.404521, 0.409041, 0.41636, 0.429324, 0.450972" \
          );
        }
        cell_fall (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.354583, 0.356904, 0.358512, 0.361159, 0.365588, 0.372925, 0.385014", \
            "0.385101, 0.387425, 0.389047, 0.391736, 0.396202, 0.403614, 0.415859", \
            "0.418128, 0.420478, 0.422107, 0.424787, 0.429263, 0.436706, 0.448996", \
            "0.484134, 0.486447, 0.488073, 0.490748, 0.495191, 0.502598, 0.514839", \
            "0.587852, 0.590162, 0.591763, 0.594398, 0.598805, 0.606136, 0.618279", \
            "0.726008, 0.728281, 0.729859, 0.732487, 0.736868, 0.744167, 0.756271", \
            "0.903809, 0.906137, 0.907753, 0.910421, 0.914891, 0.922307, 0.9346" \
          );
        }
        fall_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.274052, 0.27685, 0.278758, 0.281846, 0.287664, 0.296944, 0.311891", \
            "0.274456, 0.27721, 0.279089, 0.282274, 0.288128, 0.297217, 0.312361", \
            "0.274112, 0.276917, 0.278832, 0.281931, 0.287656, 0.296967, 0.311895", \
            "0.271238, 0.274272, 0.276327, 0.279638, 0.284972, 0.294064, 0.309369", \
            "0.269362, 0.272116, 0.27399, 0.27705, 0.282723, 0.29202, 0.306704", \
            "0.271023, 0.273807, 0.275699, 0.278754, 0.284057, 0.293277, 0.307809", \
            "0.286117, 0.288749, 0.29054, 0.293435, 0.298715, 0.307144, 0.321342" \
          );
        }
      }
      timing () {
        related_pin : "BIT_CAL_N";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.457255, 0.460428, 0.462628, 0.466249, 0.472267, 0.482193, 0.498774", \
            "0.485993, 0.489163, 0.491361, 0.494979, 0.500994, 0.510914, 0.52754", \
            "0.515565, 0.518723, 0.520976, 0.524678, 0.530822, 0.540927, 0.557472", \
            "0.576468, 0.579557, 0.581702, 0.585237, 0.591285, 0.601558, 0.618326", \
            "0.684414, 0.687507, 0.689654, 0.693193, 0.699226, 0.709426, 0.726099", \
            "0.840878, 0.844067, 0.846278, 0.849918, 0.85597, 0.865954, 0.882555", \
            "1.06071, 1.06381, 1.06596, 1.06952, 1.07559, 1.08563, 1.10213" \
          );
        }
        rise_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.361008, 0.365724, 0.369247, 0.374892, 0.383889, 0.397839, 0.418994", \
            "0.360879, 0.365906, 0.369398, 0.374995, 0.383921, 0.397775, 0.418814", \
            "0.362652, 0.366715, 0.369489, 0.373985, 0.38201, 0.397831, 0.42121", \
            "0.362897, 0.367321, 0.370328, 0.375185, 0.383028, 0.395944, 0.421742", \
            "0.364582, 0.368806, 0.371681, 0.376328, 0.383842, 0.397991, 0.42265", \
            "0.370214, 0.374332, 0.377229, 0.382026, 0.390081, 0.403703, 0.42601", \
            "0.388395, 0.392568, 0.395397, 0.399949, 0.407258, 0.418719, 0.441782" \
          );
        }
        cell_fall (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.52845, 0.533042, 0.536223, 0.541447, 0.550153, 0.564725, 0.588982", \
            "0.562086, 0.566648, 0.569804, 0.574986, 0.583777, 0.598338, 0.622623", \
            "0.595363, 0.599898, 0.603035, 0.608264, 0.617082, 0.631633, 0.655937", \
            "0.654393, 0.658958, 0.662159, 0.667413, 0.676127, 0.690754, 0.715095", \
            "0.740835, 0.745333, 0.748536, 0.753827, 0.762576, 0.777163, 0.801524", \
            "0.85587, 0.860441, 0.863602, 0.868792, 0.877659, 0.892236, 0.916622", \
            "1.00502, 1.00954, 1.01267, 1.0179, 1.0267, 1.04123, 1.06551" \
          );
        }
        fall_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.542445, 0.548609, 0.552801, 0.559571, 0.570517, 0.591092, 0.622192", \
            "0.542841, 0.548748, 0.552776, 0.559303, 0.57125, 0.591067, 0.623313", \
            "0.542985, 0.548791, 0.552756, 0.559188, 0.571554, 0.590989, 0.62381", \
            "0.543184, 0.548921, 0.552842, 0.559482, 0.571832, 0.591013, 0.62423", \
            "0.543959, 0.549599, 0.553459, 0.560588, 0.572675, 0.591505, 0.625031", \
            "0.546295, 0.552004, 0.555994, 0.563412, 0.575268, 0.593785, 0.627369", \
            "0.55201, 0.558162, 0.562341, 0.56908, 0.579954, 0.600027, 0.631078" \
          );
        }
      }
      internal_power () {
        related_pin : "DATA_IN";
        rise_power (POWER_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.132557, 0.132575, 0.132587, 0.132605, 0.132634, 0.132675, 0.132721", \
            "0.13173, 0.13175, 0.131764, 0.131787, 0.131823, 0.131879, 0.13196", \
            "0.131201, 0.131222, 0.131236, 0.13126, 0.131298, 0.131358, 0.131449", \
            "0.130544, 0.130566, 0.13058, 0.130605, 0.130644, 0.130706, 0.130803", \
            "0.129922, 0.129946, 0.129962, 0.129989, 0.130032, 0.1301, 0.130207", \
            "0.129856, 0.129883, 0.129902, 0.129932, 0.129981, 0.13006, 0.130183", \
            "0.131794, 0.131824, 0.131844, 0.131877, 0.131932, 0.13202, 0.132158" \
          );
        }
        fall_power (POWER_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.0907019, 0.0907393, 0.0907648, 0.090806, 0.0908723, 0.0909757, 0.0911284", \
            "0.0891694, 0.0892126, 0.0892422, 0.08929, 0.0893671, 0.0894877, 0.0896675", \
            "0.0883081, 0.0883532, 0.0883839, 0.0884338, 0.0885143, 0.0886405, 0.0888295", \
            "0.087528, 0.0875729, 0.0876035, 0.0876533, 0.0877337, 0.0878599, 0.0880491", \
            "0.0874725, 0.0875123, 0.0875395, 0.0875837, 0.0876551, 0.0877672, 0.0879358", \
            "0.0901493, 0.0901747, 0.0901919, 0.0902197, 0.090264, 0.0903321, 0.0904304", \
            "0.0985251, 0.0985261, 0.0985265, 0.0985267, 0.0985258, 0.0985212, 0.0985061" \
          );
        }
      }
      internal_power () {
        related_pin : "GLOBAL_EN";
        rise_power (POWER_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.102755, 0.102732, 0.102714, 0.102682, 0.102622, 0.1025, 0.102232", \
            "0.102664, 0.102658, 0.102653, 0.102644, 0.102627, 0.102591, 0.102503", \
            "0.102606, 0.102605, 0.102604, 0.102602, 0.102598, 0.102588, 0.10256", \
            "0.102595, 0.102595, 0.102595, 0.102596, 0.102596, 0.102595, 0.102593", \
            "0.102882, 0.102882, 0.102882, 0.102882, 0.102881, 0.10288, 0.102878", \
            "0.103993, 0.103991, 0.10399, 0.103988, 0.103985, 0.103979, 0.103968", \
            "0.106652, 0.106651, 0.106651, 0.10665, 0.106648, 0.106646, 0.106641" \
          );
        }
        fall_power (POWER_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.124783, 0.124505, 0.1243, 0.123941, 0.123282, 0.122012, 0.119379", \
            "0.126652, 0.126556, 0.126484, 0.126357, 0.12612, 0.125649, 0.124617", \
            "0.12703, 0.126995, 0.126968, 0.126922, 0.126835, 0.126658, 0.126259", \
            "0.12705, 0.127043, 0.127038, 0.127029, 0.127013, 0.126983, 0.126918", \
            "0.12743, 0.127432, 0.127433, 0.127434, 0.127436, 0.127437, 0.127437", \
            "0.129289, 0.129298, 0.129304, 0.129314, 0.129329, 0.129351, 0.129381", \
            "0.134913, 0.134929, 0.134939, 0.134956, 0.134984, 0.135026, 0.135089" \
          );
        }
      }
      internal_power () {
        related_pin : "ODT_EN";
        rise_power (POWER_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.0931839, 0.0931736, 0.0931662, 0.0931534, 0.0931306, 0.0930885, 0.0930041", \
            "0.0920296, 0.0920234, 0.0920189, 0.0920112, 0.0919977, 0.0919729, 0.0919245", \
            "0.0914581, 0.0914545, 0.0914519, 0.0914475, 0.0914396, 0.0914252, 0.0913974", \
            "0.0908153, 0.0908158, 0.090816, 0.0908164, 0.0908167, 0.0908165, 0.0908141", \
            "0.0907958, 0.0907992, 0.0908016, 0.0908054, 0.0908116, 0.0908214, 0.0908361", \
            "0.0924291, 0.0924333, 0.0924363, 0.0924411, 0.0924491, 0.092462, 0.0924825", \
            "0.0978439, 0.0978475, 0.09785, 0.0978541, 0.0978609, 0.0978721, 0.0978906" \
          );
        }
        fall_power (POWER_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.143264, 0.143221, 0.14319, 0.143135, 0.143035, 0.142839, 0.142414", \
            "0.142551, 0.142528, 0.142511, 0.142482, 0.142429, 0.142329, 0.142115", \
            "0.142321, 0.142307, 0.142297, 0.14228, 0.142251, 0.142196, 0.142085", \
            "0.142311, 0.142304, 0.142299, 0.142292, 0.142279, 0.142257, 0.14222", \
            "0.143072, 0.143069, 0.143067, 0.143063, 0.143058, 0.143049, 0.143035", \
            "0.145601, 0.1456, 0.1456, 0.145599, 0.145598, 0.145597, 0.145593", \
            "0.152041, 0.152041, 0.152042, 0.152042, 0.152043, 0.152045, 0.152047" \
          );
        }
      }
      internal_power () {
        related_pin : "BIT_CAL_N";
        rise_power (POWER_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.0553018, 0.055308, 0.0553122, 0.0553188, 0.0553286, 0.0553418, 0.0553527", \
            "0.0550312, 0.0550387, 0.0550437, 0.0550518, 0.0550647, 0.0550843, 0.055111", \
            "0.0548465, 0.0548543, 0.0548597, 0.0548684, 0.0548826, 0.0549049, 0.0549384", \
            "0.0546318, 0.0546399, 0.0546456, 0.0546547, 0.0546698, 0.054694, 0.0547322", \
            "0.0546233, 0.0546311, 0.0546364, 0.0546452, 0.0546596, 0.054683, 0.0547203", \
            "0.0551667, 0.0551731, 0.0551775, 0.0551847, 0.0551967, 0.0552163, 0.055248", \
            "0.0569343, 0.0569385, 0.0569414, 0.0569462, 0.0569543, 0.0569676, 0.0569897" \
          );
        }
        fall_power (POWER_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.0359371, 0.0359305, 0.0359257, 0.0359171, 0.0359011, 0.0358691, 0.0357977", \
            "0.0358405, 0.035838, 0.0358361, 0.0358327, 0.0358263, 0.0358132, 0.0357832", \
            "0.0357889, 0.0357885, 0.035788, 0.0357873, 0.0357856, 0.0357817, 0.0357719", \
            "0.0358089, 0.0358099, 0.0358106, 0.0358118, 0.0358135, 0.0358163, 0.0358205", \
            "0.0360689, 0.0360705, 0.0360716, 0.0360735, 0.0360765, 0.0360812, 0.0360885", \
            "0.0368968, 0.0368986, 0.0368998, 0.0369018, 0.0369051, 0.0369103, 0.0369186", \
            "0.0389679, 0.0389691, 0.0389699, 0.0389713, 0.0389736, 0.0389773, 0.0389834" \
          );
        }
      }
    }
    pin (DATA_IN) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0449967;
      rise_capacitance : 0.0450315;
      fall_capacitance : 0.0449619;
    }
    pin (GLOBAL_EN) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0154154;
      rise_capacitance : 0.0154601;
      fall_capacitance : 0.0153706;
    }
    pin (ODT_EN) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.01307;
      rise_capacitance : 0.0131195;
      fall_capacitance : 0.0130206;
    }
    pin (BIT_CAL_P) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00509248;
      rise_capacitance : 0.00506432;
      fall_capacitance : 0.00512064;
    }
    pin (BIT_CAL_N) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00484357;
      rise_capacitance : 0.00481642;
      fall_capacitance : 0.00487071;
    }
  }
}
