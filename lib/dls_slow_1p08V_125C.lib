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
      value : 4270.37;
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
            "0.254767, 0.259837, 0.263363, 0.269198, 0.278956, 0.295199, 0.322209", \
            "0.285352, 0.290497, 0.294075, 0.29999, 0.309877, 0.326318, 0.35363", \
            "0.310475, 0.315654, 0.319258, 0.325211, 0.335163, 0.351707, 0.379188", \
            "0.361331, 0.366529, 0.370139, 0.376118, 0.38612, 0.402742, 0.430376", \
            "0.460999, 0.466814, 0.470835, 0.477439, 0.488361, 0.506228, 0.535135", \
            "0.610038, 0.61763, 0.622889, 0.631491, 0.645639, 0.668678, 0.705718", \
            "0.8148, 0.825417, 0.83278, 0.844898, 0.864446, 0.896536, 0.947568" \
          );
        }
        rise_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.291669, 0.298665, 0.303522, 0.311587, 0.325129, 0.3478, 0.386021", \
            "0.291931, 0.298918, 0.303793, 0.311865, 0.325408, 0.348112, 0.386411", \
            "0.291606, 0.298615, 0.303518, 0.311621, 0.325205, 0.347986, 0.386404", \
            "0.295424, 0.302038, 0.306667, 0.314346, 0.327291, 0.34917, 0.386427", \
            "0.334345, 0.340193, 0.344162, 0.350877, 0.362365, 0.381798, 0.415365", \
            "0.442812, 0.448533, 0.452904, 0.459634, 0.47086, 0.489682, 0.521127", \
            "0.633522, 0.641355, 0.646345, 0.653922, 0.66741, 0.690061, 0.726782" \
          );
        }
        cell_fall (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "1.20922, 1.21557, 1.21998, 1.22723, 1.2393, 1.25922, 1.29194", \
            "1.23856, 1.2449, 1.2493, 1.25655, 1.26861, 1.28851, 1.32123", \
            "1.26612, 1.27245, 1.27684, 1.28407, 1.2961, 1.31598, 1.34865", \
            "1.32371, 1.33001, 1.33438, 1.34157, 1.35356, 1.37335, 1.40592", \
            "1.44362, 1.44988, 1.45421, 1.46136, 1.47326, 1.49293, 1.5253", \
            "1.67988, 1.68609, 1.69041, 1.69753, 1.70933, 1.72887, 1.76101", \
            "2.08727, 2.09343, 2.09765, 2.10462, 2.11623, 2.13545, 2.16719" \
          );
        }
        fall_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.347967, 0.354735, 0.35947, 0.367284, 0.380394, 0.402294, 0.438977", \
            "0.348361, 0.355127, 0.359843, 0.36765, 0.380744, 0.402622, 0.439259", \
            "0.348588, 0.355351, 0.360058, 0.36786, 0.380941, 0.402818, 0.439423", \
            "0.34886, 0.35564, 0.360342, 0.368153, 0.381231, 0.403074, 0.439674", \
            "0.349228, 0.35601, 0.360765, 0.368558, 0.381608, 0.403459, 0.440024", \
            "0.350174, 0.35699, 0.361491, 0.369432, 0.382196, 0.404275, 0.4407", \
            "0.3554, 0.362529, 0.367633, 0.375532, 0.387622, 0.40963, 0.444932" \
          );
        }
      }
      timing () {
        related_pin : "GLOBAL_EN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "1.2087, 1.22077, 1.22917, 1.24309, 1.26643, 1.30535, 1.37004", \
            "1.24501, 1.25709, 1.26553, 1.27948, 1.3029, 1.34203, 1.40741", \
            "1.28082, 1.29292, 1.30136, 1.31533, 1.33877, 1.37795, 1.44349", \
            "1.35196, 1.36407, 1.37252, 1.38651, 1.40998, 1.44922, 1.51486", \
            "1.48237, 1.49449, 1.50292, 1.51692, 1.54038, 1.57964, 1.64532", \
            "1.69255, 1.70463, 1.71303, 1.72691, 1.75027, 1.78944, 1.85496", \
            "1.98396, 1.99636, 2.00501, 2.01914, 2.0423, 2.08114, 2.14597" \
          );
        }
        rise_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.895078, 0.906076, 0.913645, 0.925964, 0.945935, 0.976884, 1.02314", \
            "0.895367, 0.906348, 0.913887, 0.926161, 0.946, 0.976588, 1.02156", \
            "0.895486, 0.906444, 0.913977, 0.926221, 0.946011, 0.976472, 1.02117", \
            "0.896573, 0.907525, 0.915055, 0.927296, 0.947095, 0.977552, 1.02215", \
            "0.91171, 0.922946, 0.930718, 0.943422, 0.964244, 0.99702, 1.04441", \
            "0.95956, 0.971262, 0.979525, 0.99299, 1.0154, 1.05244, 1.11182", \
            "1.03803, 1.0492, 1.05786, 1.07123, 1.0942, 1.13197, 1.19632" \
          );
        }
        cell_fall (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "1.76285, 1.7689, 1.77311, 1.78003, 1.79156, 1.81062, 1.84203", \
            "1.7949, 1.80095, 1.80515, 1.81208, 1.82361, 1.84267, 1.87408", \
            "1.82654, 1.83259, 1.83679, 1.84371, 1.85524, 1.87431, 1.90572", \
            "1.89069, 1.89674, 1.90095, 1.90787, 1.9194, 1.93847, 1.96988", \
            "2.0211, 2.02716, 2.03135, 2.03828, 2.04981, 2.06888, 2.10029", \
            "2.2735, 2.27957, 2.28376, 2.29068, 2.30223, 2.32128, 2.3527", \
            "2.66864, 2.67467, 2.67885, 2.68577, 2.69731, 2.71648, 2.74786" \
          );
        }
        fall_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.350346, 0.357068, 0.361749, 0.369513, 0.382529, 0.404294, 0.440755", \
            "0.350327, 0.357057, 0.36175, 0.369518, 0.382533, 0.4043, 0.440749", \
            "0.350346, 0.357063, 0.361754, 0.369502, 0.382532, 0.404286, 0.44075", \
            "0.350381, 0.357126, 0.36181, 0.369568, 0.382574, 0.404336, 0.440791", \
            "0.350649, 0.357362, 0.362086, 0.369844, 0.382841, 0.404563, 0.440981", \
            "0.35184, 0.358336, 0.363145, 0.370809, 0.383972, 0.405503, 0.441796", \
            "0.356867, 0.363098, 0.367256, 0.374902, 0.388286, 0.408545, 0.444876" \
          );
        }
      }
      timing () {
        related_pin : "ODT_EN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.821259, 0.833823, 0.842571, 0.857037, 0.881244, 0.921538, 0.988431", \
            "0.856989, 0.869559, 0.878308, 0.89278, 0.917007, 0.957363, 1.02453", \
            "0.892335, 0.904906, 0.913656, 0.928127, 0.952355, 0.992725, 1.05997", \
            "0.957415, 0.969977, 0.978731, 0.9932, 1.01742, 1.05779, 1.12504", \
            "1.05764, 1.07019, 1.07891, 1.09338, 1.11757, 1.15792, 1.22514", \
            "1.19644, 1.20902, 1.21769, 1.23222, 1.25641, 1.29668, 1.36384", \
            "1.37795, 1.39057, 1.39941, 1.41418, 1.43839, 1.47889, 1.54577" \
          );
        }
        rise_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.711101, 0.727892, 0.739601, 0.759001, 0.791559, 0.845984, 0.937047", \
            "0.710749, 0.727564, 0.739294, 0.758722, 0.791318, 0.845796, 0.936925", \
            "0.71059, 0.727422, 0.739161, 0.758599, 0.791209, 0.845711, 0.936873", \
            "0.710996, 0.727794, 0.73951, 0.758914, 0.791491, 0.845929, 0.93701", \
            "0.715117, 0.731678, 0.743185, 0.762303, 0.794388, 0.848218, 0.938497", \
            "0.728815, 0.74491, 0.756258, 0.774884, 0.80611, 0.858268, 0.945886", \
            "0.745794, 0.762141, 0.773787, 0.792047, 0.823881, 0.876626, 0.964102" \
          );
        }
        cell_fall (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.847285, 0.858083, 0.865597, 0.878006, 0.898751, 0.933223, 0.990409", \
            "0.880021, 0.890815, 0.898323, 0.910728, 0.931461, 0.965915, 1.02306", \
            "0.910569, 0.921359, 0.928866, 0.941268, 0.961995, 0.996438, 1.05356", \
            "0.969433, 0.980225, 0.987731, 1.00013, 1.02086, 1.05529, 1.11241", \
            "1.06851, 1.07931, 1.08683, 1.09925, 1.12, 1.15447, 1.21167", \
            "1.21463, 1.22549, 1.23303, 1.24548, 1.26629, 1.30093, 1.35837", \
            "1.42528, 1.43607, 1.44354, 1.4561, 1.47701, 1.51173, 1.56944" \
          );
        }
        fall_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.576966, 0.590835, 0.600485, 0.616407, 0.642987, 0.687074, 0.760045", \
            "0.576594, 0.590452, 0.60008, 0.615987, 0.642538, 0.686584, 0.759496", \
            "0.576384, 0.590237, 0.599862, 0.615758, 0.642293, 0.686312, 0.759195", \
            "0.576224, 0.590059, 0.599679, 0.615572, 0.6421, 0.686102, 0.758967", \
            "0.576721, 0.590548, 0.60019, 0.61614, 0.642705, 0.686763, 0.759723", \
            "0.578819, 0.592691, 0.602518, 0.618564, 0.645289, 0.68965, 0.763024", \
            "0.579901, 0.594403, 0.604382, 0.620179, 0.647805, 0.692723, 0.767346" \
          );
        }
      }
      timing () {
        related_pin : "BIT_CAL_P";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "1.42044, 1.44593, 1.46367, 1.493, 1.54208, 1.6238, 1.75979", \
            "1.45544, 1.48093, 1.49867, 1.52801, 1.5771, 1.65883, 1.79484", \
            "1.48872, 1.51418, 1.5319, 1.56119, 1.61021, 1.69181, 1.8276", \
            "1.55935, 1.58482, 1.60255, 1.63186, 1.68091, 1.76257, 1.89845", \
            "1.67918, 1.70467, 1.72242, 1.75177, 1.80086, 1.88261, 2.01863", \
            "1.84745, 1.87297, 1.89078, 1.92013, 1.96928, 2.05108, 2.18727", \
            "2.06631, 2.09168, 2.10947, 2.13891, 2.18806, 2.26977, 2.40613" \
          );
        }
        rise_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "1.5307, 1.56503, 1.58894, 1.62848, 1.69468, 1.80501, 1.98885", \
            "1.53094, 1.56527, 1.58918, 1.62872, 1.69492, 1.80524, 1.98908", \
            "1.5283, 1.56263, 1.58655, 1.62609, 1.6923, 1.80263, 1.98647", \
            "1.52904, 1.56337, 1.58728, 1.62682, 1.69302, 1.80335, 1.9872", \
            "1.53025, 1.56459, 1.5885, 1.62803, 1.69423, 1.80456, 1.9884", \
            "1.53215, 1.56645, 1.59037, 1.62991, 1.69606, 1.8064, 1.9902", \
            "1.53472, 1.56916, 1.5932, 1.6327, 1.69873, 1.80888, 1.99285" \
          );
        }
        cell_fall (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.837758, 0.847993, 0.855118, 0.866891, 0.886586, 0.919366, 0.973899", \
            "0.86825, 0.878485, 0.885609, 0.897382, 0.917078, 0.949859, 1.00439", \
            "0.899708, 0.909943, 0.917065, 0.92884, 0.948535, 0.981316, 1.03585", \
            "0.963554, 0.973791, 0.980915, 0.992689, 1.01239, 1.04517, 1.0997", \
            "1.07393, 1.08417, 1.09129, 1.10307, 1.12278, 1.15557, 1.21013", \
            "1.23601, 1.24625, 1.2534, 1.26515, 1.28488, 1.31766, 1.37224", \
            "1.46738, 1.4776, 1.48468, 1.49635, 1.51619, 1.54887, 1.60347" \
          );
        }
        fall_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.546231, 0.559765, 0.569193, 0.584799, 0.610946, 0.654577, 0.727398", \
            "0.546232, 0.559763, 0.569194, 0.584798, 0.610945, 0.654576, 0.727398", \
            "0.546233, 0.559764, 0.569194, 0.584797, 0.610945, 0.65457, 0.727396", \
            "0.546241, 0.559782, 0.569214, 0.584817, 0.610961, 0.654595, 0.727416", \
            "0.546296, 0.559816, 0.569239, 0.584864, 0.61101, 0.65463, 0.727437", \
            "0.546629, 0.560092, 0.569548, 0.585161, 0.611203, 0.654777, 0.727609", \
            "0.547926, 0.561299, 0.570272, 0.586269, 0.611756, 0.65546, 0.727926" \
          );
        }
      }
      internal_power () {
        related_pin : "DATA_IN";
        rise_power (POWER_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.127043, 0.127079, 0.127103, 0.127142, 0.127205, 0.127301, 0.127432", \
            "0.126186, 0.126237, 0.126271, 0.126326, 0.126415, 0.126551, 0.126749", \
            "0.125571, 0.125626, 0.125664, 0.125726, 0.125825, 0.125979, 0.126206", \
            "0.124775, 0.124832, 0.124872, 0.124935, 0.125038, 0.125201, 0.125444", \
            "0.124042, 0.124094, 0.124129, 0.124186, 0.12428, 0.124428, 0.124656", \
            "0.123867, 0.123906, 0.123932, 0.123976, 0.124046, 0.124159, 0.124332", \
            "0.126085, 0.126093, 0.126099, 0.126109, 0.126126, 0.126154, 0.1262" \
          );
        }
        fall_power (POWER_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.0567383, 0.0567912, 0.0568275, 0.0568864, 0.0569822, 0.0571341, 0.0573665", \
            "0.056224, 0.0562744, 0.0563091, 0.0563656, 0.0564579, 0.0566054, 0.0568339", \
            "0.0558148, 0.0558626, 0.0558955, 0.0559492, 0.0560371, 0.0561785, 0.0563994", \
            "0.0552725, 0.0553152, 0.0553446, 0.0553927, 0.0554719, 0.0555998, 0.0558019", \
            "0.0547564, 0.0547921, 0.0548168, 0.0548572, 0.0549235, 0.055031, 0.0552014", \
            "0.0544611, 0.0544902, 0.0545103, 0.054543, 0.0545965, 0.0546823, 0.0548171", \
            "0.0554064, 0.0554263, 0.0554401, 0.0554625, 0.0554994, 0.0555589, 0.0556518" \
          );
        }
      }
      internal_power () {
        related_pin : "GLOBAL_EN";
        rise_power (POWER_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.121477, 0.121325, 0.12121, 0.121002, 0.120596, 0.119737, 0.117693", \
            "0.121774, 0.12168, 0.121608, 0.121478, 0.121225, 0.120685, 0.119364", \
            "0.121887, 0.121822, 0.121774, 0.121687, 0.121519, 0.12116, 0.120272", \
            "0.121919, 0.121882, 0.121854, 0.121807, 0.121718, 0.121537, 0.121098", \
            "0.121898, 0.121874, 0.121858, 0.12183, 0.121785, 0.121705, 0.121548", \
            "0.122306, 0.122284, 0.12227, 0.122247, 0.122209, 0.122151, 0.122063", \
            "0.123902, 0.123887, 0.123876, 0.123855, 0.123814, 0.123745, 0.123653" \
          );
        }
        fall_power (POWER_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.0664488, 0.0664514, 0.066453, 0.0664552, 0.0664578, 0.0664583, 0.0664466", \
            "0.0662013, 0.0662052, 0.0662079, 0.066212, 0.0662182, 0.0662265, 0.0662337", \
            "0.0660776, 0.066082, 0.066085, 0.0660898, 0.0660973, 0.0661085, 0.0661232", \
            "0.0659626, 0.0659673, 0.0659705, 0.0659757, 0.065984, 0.0659969, 0.0660161", \
            "0.0659447, 0.0659495, 0.0659528, 0.0659581, 0.0659667, 0.0659801, 0.0660004", \
            "0.0663731, 0.0663778, 0.066381, 0.0663862, 0.0663946, 0.066408, 0.0664284", \
            "0.0681087, 0.068113, 0.0681159, 0.0681207, 0.0681285, 0.0681409, 0.0681602" \
          );
        }
      }
      internal_power () {
        related_pin : "ODT_EN";
        rise_power (POWER_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.115626, 0.115593, 0.115567, 0.115515, 0.115404, 0.115137, 0.114379", \
            "0.115284, 0.115266, 0.115251, 0.115221, 0.115155, 0.114989, 0.114497", \
            "0.115097, 0.115087, 0.115079, 0.115062, 0.115022, 0.114919, 0.114598", \
            "0.114898, 0.114896, 0.114894, 0.11489, 0.114878, 0.114841, 0.114707", \
            "0.114838, 0.11484, 0.114842, 0.114844, 0.114846, 0.114846, 0.114831", \
            "0.115393, 0.115396, 0.115398, 0.115402, 0.115407, 0.115415, 0.115426", \
            "0.117352, 0.117355, 0.117357, 0.117361, 0.117367, 0.117374, 0.117385" \
          );
        }
        fall_power (POWER_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.0767821, 0.0767883, 0.0767924, 0.0767988, 0.0768082, 0.0768206, 0.0768305", \
            "0.0760372, 0.0760439, 0.0760483, 0.0760553, 0.076066, 0.0760811, 0.0760983", \
            "0.0756146, 0.0756216, 0.0756262, 0.0756335, 0.0756448, 0.0756613, 0.0756824", \
            "0.0751006, 0.0751078, 0.0751126, 0.0751202, 0.0751321, 0.0751498, 0.0751742", \
            "0.0744976, 0.0745051, 0.0745101, 0.0745181, 0.0745306, 0.0745493, 0.0745758", \
            "0.0744684, 0.0744766, 0.0744821, 0.0744908, 0.0745045, 0.0745251, 0.0745541", \
            "0.0759162, 0.0759253, 0.0759314, 0.0759412, 0.0759564, 0.0759793, 0.0760125" \
          );
        }
      }
      internal_power () {
        related_pin : "BIT_CAL_P";
        rise_power (POWER_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.0836279, 0.0836017, 0.0835809, 0.0835414, 0.0834587, 0.0832649, 0.0827345", \
            "0.0835149, 0.083494, 0.0834774, 0.0834455, 0.0833785, 0.0832198, 0.082778", \
            "0.0786242, 0.078039, 0.0776063, 0.0768453, 0.0754451, 0.0727687, 0.0674263", \
            "0.0804206, 0.0800246, 0.079728, 0.079199, 0.0782034, 0.076231, 0.0720744", \
            "0.0823045, 0.0821411, 0.0820158, 0.0817864, 0.0813365, 0.0803846, 0.0781648", \
            "0.0834762, 0.083454, 0.0834361, 0.083402, 0.0833299, 0.0831584, 0.0826811", \
            "0.0843993, 0.0843975, 0.0843963, 0.0843946, 0.0843927, 0.0843894, 0.0843755" \
          );
        }
        fall_power (POWER_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.0203897, 0.020398, 0.0204035, 0.0204123, 0.0204259, 0.020446, 0.0204722", \
            "0.0202926, 0.0203009, 0.0203064, 0.0203153, 0.0203291, 0.0203496, 0.0203775", \
            "0.0202293, 0.0202377, 0.0202432, 0.0202521, 0.020266, 0.0202867, 0.0203155", \
            "0.0201765, 0.0201849, 0.0201905, 0.0201994, 0.0202134, 0.0202344, 0.0202639", \
            "0.0202011, 0.0202099, 0.0202159, 0.0202254, 0.0202402, 0.0202625, 0.0202942", \
            "0.0204393, 0.020449, 0.0204555, 0.020466, 0.0204824, 0.0205071, 0.0205424", \
            "0.0211452, 0.021156, 0.0211633, 0.0211748, 0.0211929, 0.0212203, 0.02126" \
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
            "1.29045, 1.29446, 1.29726, 1.30187, 1.30959, 1.32242, 1.34376", \
            "1.32221, 1.32622, 1.32901, 1.33363, 1.34135, 1.35419, 1.37552", \
            "1.34806, 1.35208, 1.35488, 1.35949, 1.36722, 1.38006, 1.4014", \
            "1.39822, 1.40224, 1.40504, 1.40966, 1.41738, 1.43023, 1.45158", \
            "1.50004, 1.50407, 1.50687, 1.5115, 1.51924, 1.53211, 1.55348", \
            "1.70553, 1.70958, 1.7124, 1.71704, 1.72481, 1.73776, 1.75923", \
            "2.08103, 2.08513, 2.08798, 2.09266, 2.10045, 2.11342, 2.13501" \
          );
        }
        rise_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.43963, 0.444773, 0.448356, 0.454279, 0.464201, 0.480749, 0.508339", \
            "0.439679, 0.444814, 0.448394, 0.45433, 0.46425, 0.480798, 0.508379", \
            "0.439697, 0.444848, 0.448429, 0.454351, 0.464279, 0.480817, 0.508405", \
            "0.439756, 0.444899, 0.448471, 0.454404, 0.464326, 0.480869, 0.508451", \
            "0.439923, 0.445016, 0.448645, 0.454518, 0.464446, 0.481001, 0.5086", \
            "0.440349, 0.44545, 0.44915, 0.455088, 0.464874, 0.481279, 0.509071", \
            "0.447762, 0.453168, 0.456819, 0.462674, 0.472021, 0.488225, 0.514666" \
          );
        }
        cell_fall (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.253471, 0.255994, 0.257746, 0.260649, 0.265504, 0.273586, 0.287045", \
            "0.284556, 0.287094, 0.288862, 0.291784, 0.296673, 0.304811, 0.318349", \
            "0.312884, 0.315439, 0.317215, 0.320155, 0.325069, 0.333248, 0.346854", \
            "0.370775, 0.373353, 0.375144, 0.378106, 0.383058, 0.391308, 0.405021", \
            "0.487141, 0.489947, 0.491897, 0.495112, 0.500458, 0.509273, 0.523728", \
            "0.675639, 0.679375, 0.681938, 0.686162, 0.693204, 0.704843, 0.723733", \
            "0.955235, 0.960506, 0.964166, 0.970205, 0.980282, 0.996937, 1.02359" \
          );
        }
        fall_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.288472, 0.291834, 0.294165, 0.298047, 0.304578, 0.315485, 0.333765", \
            "0.288551, 0.291918, 0.294259, 0.298146, 0.304665, 0.315587, 0.333894", \
            "0.288328, 0.291704, 0.294042, 0.29794, 0.304497, 0.315445, 0.333791", \
            "0.290829, 0.294081, 0.296318, 0.30005, 0.30632, 0.316885, 0.334629", \
            "0.324164, 0.327022, 0.328955, 0.332243, 0.337694, 0.347015, 0.362798", \
            "0.430976, 0.433536, 0.435299, 0.43861, 0.443896, 0.452813, 0.46736", \
            "0.630458, 0.633764, 0.635988, 0.639644, 0.646949, 0.657565, 0.674972" \
          );
        }
      }
      timing () {
        related_pin : "GLOBAL_EN";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "1.71834, 1.7222, 1.72489, 1.72934, 1.73677, 1.74915, 1.76974", \
            "1.75049, 1.75435, 1.75704, 1.76149, 1.76894, 1.78133, 1.80195", \
            "1.78213, 1.786, 1.78869, 1.79314, 1.80059, 1.81299, 1.83362", \
            "1.84623, 1.8501, 1.85279, 1.85724, 1.86469, 1.8771, 1.89774", \
            "1.97671, 1.98058, 1.98327, 1.98772, 1.99517, 2.00757, 2.02821", \
            "2.23273, 2.23659, 2.23928, 2.24372, 2.25113, 2.26354, 2.28414", \
            "2.66466, 2.66851, 2.67121, 2.67566, 2.68308, 2.69539, 2.71577" \
          );
        }
        rise_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.441615, 0.446744, 0.45031, 0.456208, 0.466093, 0.482571, 0.510057", \
            "0.441625, 0.446742, 0.45031, 0.456207, 0.466088, 0.482566, 0.510058", \
            "0.441618, 0.446739, 0.450303, 0.456208, 0.466088, 0.482569, 0.510057", \
            "0.441642, 0.446761, 0.450318, 0.456221, 0.466102, 0.48258, 0.510048", \
            "0.44177, 0.446902, 0.45047, 0.456361, 0.466238, 0.482676, 0.510197", \
            "0.442325, 0.44723, 0.450948, 0.456948, 0.466555, 0.483129, 0.510615", \
            "0.44502, 0.449647, 0.452858, 0.459229, 0.469467, 0.485344, 0.513073" \
          );
        }
        cell_fall (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.894847, 0.90243, 0.90769, 0.916286, 0.929826, 0.948913, 0.97512", \
            "0.940267, 0.947773, 0.952936, 0.961162, 0.973669, 0.991418, 1.01661", \
            "0.940841, 0.94578, 0.94914, 0.954553, 0.963191, 0.976334, 0.994081", \
            "1.05096, 1.05826, 1.06322, 1.07102, 1.08284, 1.09971, 1.12348", \
            "1.17632, 1.18412, 1.18953, 1.19833, 1.21231, 1.23257, 1.2598", \
            "1.34821, 1.35617, 1.36166, 1.37077, 1.38615, 1.41174, 1.45358", \
            "1.59021, 1.59791, 1.60339, 1.6124, 1.62733, 1.65208, 1.69337" \
          );
        }
        fall_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.707496, 0.711026, 0.713476, 0.717547, 0.724339, 0.735657, 0.754489", \
            "0.702843, 0.706382, 0.708835, 0.712905, 0.719695, 0.73101, 0.749817", \
            "0.718445, 0.723298, 0.72672, 0.732449, 0.742251, 0.759189, 0.789162", \
            "0.70044, 0.704027, 0.706521, 0.710681, 0.717674, 0.729429, 0.749358", \
            "0.710634, 0.713975, 0.716408, 0.720305, 0.726907, 0.737931, 0.756205", \
            "0.751777, 0.755311, 0.757701, 0.761536, 0.768385, 0.779517, 0.79836", \
            "0.828209, 0.832036, 0.834608, 0.838711, 0.845216, 0.855559, 0.87326" \
          );
        }
      }
      timing () {
        related_pin : "ODT_EN";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.826947, 0.832059, 0.835618, 0.841498, 0.851332, 0.867693, 0.894892", \
            "0.849773, 0.854906, 0.858476, 0.86438, 0.874253, 0.890676, 0.917968", \
            "0.874885, 0.88003, 0.88361, 0.889528, 0.899424, 0.915887, 0.943246", \
            "0.929691, 0.934858, 0.938453, 0.944394, 0.954332, 0.970863, 0.998341", \
            "1.04533, 1.05052, 1.05413, 1.06011, 1.07011, 1.08674, 1.11438", \
            "1.25718, 1.26236, 1.26595, 1.27196, 1.28198, 1.29862, 1.32629", \
            "1.58132, 1.58647, 1.59005, 1.59596, 1.60605, 1.62272, 1.65017" \
          );
        }
        rise_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.605134, 0.612107, 0.616949, 0.624952, 0.638325, 0.660503, 0.697201", \
            "0.605512, 0.612492, 0.617348, 0.625366, 0.638755, 0.660977, 0.697742", \
            "0.605726, 0.612713, 0.617572, 0.625596, 0.639003, 0.661241, 0.698041", \
            "0.605945, 0.612929, 0.617788, 0.625823, 0.639229, 0.661478, 0.69828", \
            "0.605573, 0.612562, 0.617386, 0.625351, 0.638738, 0.660877, 0.697514", \
            "0.607761, 0.614711, 0.619432, 0.627073, 0.640214, 0.661754, 0.69768", \
            "0.613399, 0.619885, 0.6243, 0.631435, 0.644149, 0.66479, 0.699259" \
          );
        }
        cell_fall (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.570181, 0.573345, 0.57552, 0.57906, 0.58483, 0.593984, 0.607884", \
            "0.609708, 0.613357, 0.615883, 0.620029, 0.626882, 0.638048, 0.655895", \
            "0.645795, 0.64963, 0.652288, 0.656669, 0.663949, 0.675928, 0.695441", \
            "0.717147, 0.721078, 0.723809, 0.728315, 0.735827, 0.74826, 0.768758", \
            "0.853578, 0.857476, 0.860182, 0.86467, 0.872142, 0.884556, 0.905126", \
            "1.05929, 1.06321, 1.06592, 1.0704, 1.07791, 1.09029, 1.11088", \
            "1.33733, 1.34112, 1.34376, 1.3482, 1.35569, 1.36801, 1.38824" \
          );
        }
        fall_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.460093, 0.464956, 0.468351, 0.473969, 0.48341, 0.499244, 0.525873", \
            "0.459269, 0.464038, 0.467367, 0.472865, 0.482106, 0.497537, 0.523396", \
            "0.45905, 0.463789, 0.467089, 0.47256, 0.481713, 0.496998, 0.522555", \
            "0.457874, 0.46259, 0.465877, 0.471311, 0.480427, 0.495622, 0.521002", \
            "0.45188, 0.456629, 0.459864, 0.465338, 0.474436, 0.489562, 0.514951", \
            "0.447387, 0.452086, 0.455281, 0.460462, 0.46967, 0.484703, 0.509929", \
            "0.456806, 0.461111, 0.464054, 0.468832, 0.478164, 0.492746, 0.517133" \
          );
        }
      }
      timing () {
        related_pin : "BIT_CAL_N";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.741399, 0.746324, 0.749752, 0.755417, 0.764894, 0.780665, 0.806891", \
            "0.770984, 0.77591, 0.779339, 0.785006, 0.794487, 0.810263, 0.836497", \
            "0.801099, 0.806028, 0.809458, 0.815128, 0.824612, 0.840394, 0.866638", \
            "0.86335, 0.868284, 0.871716, 0.877388, 0.886883, 0.902677, 0.928945", \
            "0.990268, 0.995213, 0.998645, 1.00432, 1.01381, 1.02963, 1.05593", \
            "1.20824, 1.21313, 1.21653, 1.22223, 1.23172, 1.24747, 1.27371", \
            "1.52432, 1.52923, 1.53263, 1.53825, 1.54764, 1.56357, 1.58969" \
          );
        }
        rise_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.561681, 0.568401, 0.57308, 0.580823, 0.593793, 0.615433, 0.651538", \
            "0.561683, 0.568403, 0.573082, 0.580826, 0.593792, 0.615436, 0.651537", \
            "0.561697, 0.568418, 0.573095, 0.580838, 0.593809, 0.615446, 0.65155", \
            "0.561758, 0.568468, 0.573142, 0.580894, 0.593853, 0.615489, 0.651587", \
            "0.561987, 0.568703, 0.573351, 0.58111, 0.594027, 0.615665, 0.651737", \
            "0.566262, 0.572972, 0.577535, 0.585124, 0.597927, 0.619197, 0.654914", \
            "0.583861, 0.590417, 0.595112, 0.602665, 0.614792, 0.635543, 0.66986" \
          );
        }
        cell_fall (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.875907, 0.883413, 0.888633, 0.897246, 0.911616, 0.935398, 0.974493", \
            "0.913192, 0.920825, 0.926136, 0.934911, 0.949582, 0.973967, 1.01439", \
            "0.948996, 0.956665, 0.962004, 0.970832, 0.985601, 1.01018, 1.05104", \
            "1.01943, 1.02712, 1.03248, 1.04134, 1.05616, 1.08085, 1.12194", \
            "1.14015, 1.14786, 1.15322, 1.1621, 1.17694, 1.20168, 1.24284", \
            "1.31339, 1.32108, 1.32648, 1.33534, 1.35018, 1.3749, 1.41604", \
            "1.5455, 1.55334, 1.55877, 1.5677, 1.58249, 1.60719, 1.64824" \
          );
        }
        fall_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.907685, 0.917746, 0.92475, 0.936334, 0.955727, 0.988046, 1.0419", \
            "0.908079, 0.918136, 0.925139, 0.936724, 0.956121, 0.988448, 1.04231", \
            "0.908406, 0.918469, 0.925474, 0.93706, 0.956459, 0.988785, 1.04265", \
            "0.908958, 0.919019, 0.92602, 0.937613, 0.95701, 0.989342, 1.04321", \
            "0.909791, 0.919849, 0.926878, 0.938453, 0.957856, 0.990179, 1.04407", \
            "0.912334, 0.92237, 0.929307, 0.940916, 0.960261, 0.99251, 1.0462", \
            "0.919094, 0.928894, 0.936004, 0.947474, 0.966452, 0.998706, 1.0519" \
          );
        }
      }
      internal_power () {
        related_pin : "DATA_IN";
        rise_power (POWER_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.100893, 0.100654, 0.100481, 0.100185, 0.0996615, 0.0987087, 0.0969052", \
            "0.103863, 0.103753, 0.103673, 0.103533, 0.103277, 0.10279, 0.101806", \
            "0.104999, 0.104958, 0.104927, 0.10487, 0.104764, 0.10455, 0.10408", \
            "0.105359, 0.105363, 0.105365, 0.105366, 0.105365, 0.105351, 0.105289", \
            "0.104882, 0.104896, 0.104906, 0.104921, 0.104946, 0.104984, 0.10504", \
            "0.104198, 0.104215, 0.104227, 0.104246, 0.104276, 0.104325, 0.1044", \
            "0.104098, 0.10412, 0.104134, 0.104159, 0.104198, 0.10426, 0.104355" \
          );
        }
        fall_power (POWER_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.0717433, 0.0717678, 0.0717843, 0.0718106, 0.071852, 0.0719136, 0.0719959", \
            "0.0713803, 0.0714119, 0.0714334, 0.071468, 0.0715234, 0.0716087, 0.0717322", \
            "0.0709619, 0.0709964, 0.07102, 0.071058, 0.0711192, 0.0712142, 0.0713544", \
            "0.0703292, 0.0703655, 0.0703902, 0.0704303, 0.070495, 0.0705961, 0.0707465", \
            "0.069771, 0.0698072, 0.0698319, 0.0698719, 0.0699365, 0.0700377, 0.0701885", \
            "0.0698709, 0.0699017, 0.0699227, 0.0699567, 0.0700114, 0.0700968, 0.0702235", \
            "0.0723897, 0.0724087, 0.0724215, 0.0724421, 0.0724747, 0.0725242, 0.0725939" \
          );
        }
      }
      internal_power () {
        related_pin : "GLOBAL_EN";
        rise_power (POWER_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.0832574, 0.0832565, 0.0832557, 0.0832542, 0.0832512, 0.0832446, 0.0832284", \
            "0.0831392, 0.0831389, 0.0831387, 0.0831381, 0.0831369, 0.0831337, 0.0831251", \
            "0.0830702, 0.0830703, 0.0830703, 0.0830702, 0.0830697, 0.0830682, 0.0830634", \
            "0.0819633, 0.0818757, 0.0818116, 0.0817, 0.081497, 0.0811113, 0.0803286", \
            "0.0828882, 0.082885, 0.0828826, 0.0828781, 0.0828692, 0.0828501, 0.0828032", \
            "0.0831706, 0.0831702, 0.08317, 0.0831695, 0.0831686, 0.0831668, 0.0831631", \
            "0.0840649, 0.084063, 0.0840616, 0.0840594, 0.0840557, 0.0840494, 0.0840389" \
          );
        }
        fall_power (POWER_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.10114, 0.101116, 0.101099, 0.10107, 0.101017, 0.10092, 0.100716", \
            "0.101362, 0.101342, 0.101328, 0.101303, 0.101262, 0.101187, 0.101041", \
            "0.0438632, 0.0415218, 0.0398908, 0.0371961, 0.0327038, 0.0253243, 0.0135378", \
            "0.0890182, 0.0880626, 0.0873734, 0.0861909, 0.0840921, 0.0802678, 0.0730236", \
            "0.100763, 0.100705, 0.100661, 0.100584, 0.100436, 0.100135, 0.0994507", \
            "0.10131, 0.101311, 0.101311, 0.101312, 0.101312, 0.10131, 0.101304", \
            "0.102823, 0.102829, 0.102833, 0.10284, 0.10285, 0.102866, 0.102888" \
          );
        }
      }
      internal_power () {
        related_pin : "ODT_EN";
        rise_power (POWER_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.0745358, 0.0744401, 0.0743705, 0.0742497, 0.0740317, 0.0736218, 0.0728018", \
            "0.0745288, 0.0744762, 0.0744376, 0.0743704, 0.0742473, 0.0740114, 0.0735233", \
            "0.0744468, 0.0744177, 0.0743962, 0.0743585, 0.074289, 0.0741534, 0.0738656", \
            "0.0741601, 0.074151, 0.0741443, 0.0741324, 0.0741101, 0.0740655, 0.0739669", \
            "0.0736863, 0.0736867, 0.0736869, 0.073687, 0.0736869, 0.0736854, 0.0736787", \
            "0.0736822, 0.073685, 0.073687, 0.0736901, 0.0736951, 0.0737031, 0.0737153", \
            "0.0750618, 0.0750644, 0.0750663, 0.0750693, 0.0750741, 0.075082, 0.0750947" \
          );
        }
        fall_power (POWER_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.106314, 0.105768, 0.105376, 0.104705, 0.103521, 0.101383, 0.0973928", \
            "0.110499, 0.110156, 0.109906, 0.109476, 0.108705, 0.107272, 0.104471", \
            "0.112654, 0.112443, 0.112288, 0.11202, 0.111532, 0.110607, 0.10873", \
            "0.114339, 0.114262, 0.114205, 0.114106, 0.113921, 0.113558, 0.112777", \
            "0.114921, 0.11491, 0.114902, 0.114887, 0.11486, 0.114805, 0.114681", \
            "0.115537, 0.115536, 0.115535, 0.115533, 0.11553, 0.115525, 0.115515", \
            "0.117399, 0.117399, 0.117399, 0.1174, 0.1174, 0.117401, 0.117402" \
          );
        }
      }
      internal_power () {
        related_pin : "BIT_CAL_N";
        rise_power (POWER_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.050014, 0.049968, 0.0499338, 0.0498731, 0.0497596, 0.049535, 0.0490523", \
            "0.0500718, 0.0500507, 0.0500347, 0.0500057, 0.0499497, 0.0498337, 0.0495688", \
            "0.050041, 0.050033, 0.0500267, 0.0500147, 0.04999, 0.0499347, 0.0497967", \
            "0.0499187, 0.0499214, 0.049923, 0.049925, 0.0499267, 0.049924, 0.0499014", \
            "0.0498072, 0.0498138, 0.0498184, 0.0498257, 0.0498375, 0.049856, 0.0498829", \
            "0.050055, 0.0500618, 0.0500666, 0.0500742, 0.0500869, 0.0501073, 0.0501395", \
            "0.0511973, 0.0512032, 0.0512073, 0.0512139, 0.0512248, 0.0512422, 0.0512697" \
          );
        }
        fall_power (POWER_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.0268016, 0.0266556, 0.02655, 0.0263681, 0.0260425, 0.0254382, 0.0242462", \
            "0.0277217, 0.0276313, 0.0275657, 0.0274521, 0.0272474, 0.026863, 0.0260906", \
            "0.0282245, 0.0281684, 0.0281276, 0.0280566, 0.0279277, 0.027683, 0.0271822", \
            "0.0286768, 0.0286556, 0.02864, 0.0286127, 0.0285624, 0.0284648, 0.0282579", \
            "0.0289465, 0.028944, 0.0289422, 0.0289388, 0.0289323, 0.0289187, 0.0288869", \
            "0.0292217, 0.0292226, 0.0292233, 0.0292244, 0.0292261, 0.0292287, 0.0292322", \
            "0.0299141, 0.0299152, 0.029916, 0.0299173, 0.0299193, 0.0299228, 0.0299284" \
          );
        }
      }
    }
    pin (DATA_IN) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0438542;
      rise_capacitance : 0.0436833;
      fall_capacitance : 0.044025;
    }
    pin (GLOBAL_EN) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0143772;
      rise_capacitance : 0.0143478;
      fall_capacitance : 0.0144067;
    }
    pin (ODT_EN) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0126839;
      rise_capacitance : 0.0126717;
      fall_capacitance : 0.0126961;
    }
    pin (BIT_CAL_P) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.004923;
      rise_capacitance : 0.00487162;
      fall_capacitance : 0.00497439;
    }
    pin (BIT_CAL_N) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00535659;
      rise_capacitance : 0.00533995;
      fall_capacitance : 0.00537323;
    }
  }
}
