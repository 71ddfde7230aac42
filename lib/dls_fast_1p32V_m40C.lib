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
      min_capacitance : 6.66667e-05;
      max_capacitance : 0.02;
      timing () {
        related_pin : "DATA_IN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.105629, 0.10769, 0.10912, 0.111462, 0.115413, 0.121951, 0.132842", \
            "0.126025, 0.128122, 0.12957, 0.13194, 0.135956, 0.142585, 0.153627", \
            "0.146996, 0.149014, 0.150422, 0.152757, 0.156674, 0.163218, 0.174191", \
            "0.179416, 0.181987, 0.183764, 0.186693, 0.191526, 0.199436, 0.212267", \
            "0.225171, 0.228421, 0.230668, 0.234356, 0.240445, 0.250375, 0.266411", \
            "0.285414, 0.289706, 0.292662, 0.297508, 0.3055, 0.318512, 0.339455", \
            "0.357343, 0.363112, 0.367107, 0.373644, 0.384399, 0.401919, 0.430081" \
          );
        }
        rise_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.120733, 0.123721, 0.125702, 0.129081, 0.134653, 0.144068, 0.159984", \
            "0.120603, 0.12349, 0.125398, 0.12866, 0.134102, 0.143465, 0.159642", \
            "0.128658, 0.131376, 0.133164, 0.136218, 0.141267, 0.149832, 0.164619", \
            "0.155248, 0.157596, 0.159377, 0.162113, 0.166576, 0.17382, 0.186745", \
            "0.201874, 0.204634, 0.206597, 0.209623, 0.214835, 0.223647, 0.238169", \
            "0.280986, 0.28428, 0.286528, 0.2902, 0.296308, 0.306671, 0.323698", \
            "0.409339, 0.41361, 0.416491, 0.421308, 0.429002, 0.441993, 0.462991" \
          );
        }
        cell_fall (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.482921, 0.485592, 0.487446, 0.490499, 0.495571, 0.503937, 0.517663", \
            "0.504486, 0.507143, 0.508987, 0.512027, 0.51708, 0.525415, 0.539108", \
            "0.52752, 0.530164, 0.531997, 0.535015, 0.540039, 0.548335, 0.561967", \
            "0.574802, 0.577427, 0.579247, 0.582243, 0.587228, 0.595463, 0.608999", \
            "0.658655, 0.661253, 0.663054, 0.66602, 0.670956, 0.679114, 0.692528", \
            "0.799034, 0.801906, 0.803896, 0.807177, 0.812644, 0.821639, 0.836393", \
            "1.01523, 1.019, 1.02162, 1.02592, 1.03308, 1.0449, 1.0643" \
          );
        }
        fall_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.149782, 0.152539, 0.154669, 0.157968, 0.163625, 0.173005, 0.188529", \
            "0.150089, 0.152839, 0.154896, 0.158304, 0.163824, 0.173201, 0.188861", \
            "0.150018, 0.153023, 0.155091, 0.158311, 0.164059, 0.173401, 0.188926", \
            "0.15014, 0.153016, 0.155164, 0.158497, 0.164082, 0.173434, 0.188962", \
            "0.150016, 0.152847, 0.155008, 0.158366, 0.163973, 0.17336, 0.188952", \
            "0.16508, 0.168247, 0.170324, 0.173817, 0.179844, 0.189656, 0.205906", \
            "0.208476, 0.212654, 0.21547, 0.219866, 0.22759, 0.24017, 0.260864" \
          );
        }
      }
      timing () {
        related_pin : "GLOBAL_EN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.476181, 0.480988, 0.484351, 0.48991, 0.499234, 0.514815, 0.540851", \
            "0.507657, 0.512468, 0.515832, 0.521394, 0.530721, 0.546307, 0.572349", \
            "0.536952, 0.54175, 0.545134, 0.550687, 0.560031, 0.575628, 0.601688", \
            "0.585462, 0.590267, 0.593636, 0.599178, 0.608512, 0.624094, 0.650139", \
            "0.654123, 0.658898, 0.662236, 0.667761, 0.677033, 0.692562, 0.718557", \
            "0.741704, 0.746424, 0.749717, 0.755176, 0.764359, 0.779771, 0.805668", \
            "0.847332, 0.852465, 0.855947, 0.861553, 0.870714, 0.885868, 0.911436" \
          );
        }
        rise_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.356495, 0.360559, 0.363139, 0.368168, 0.375374, 0.386868, 0.40385", \
            "0.356612, 0.360528, 0.363619, 0.368591, 0.375437, 0.386942, 0.404021", \
            "0.359604, 0.363681, 0.366587, 0.371827, 0.379134, 0.391137, 0.407881", \
            "0.371696, 0.375999, 0.379419, 0.384932, 0.39316, 0.407284, 0.426933", \
            "0.390975, 0.395613, 0.398971, 0.404833, 0.41392, 0.429382, 0.454506", \
            "0.414576, 0.419612, 0.422908, 0.428567, 0.437772, 0.453729, 0.480367", \
            "0.445578, 0.450466, 0.453659, 0.4593, 0.468458, 0.48408, 0.510128" \
          );
        }
        cell_fall (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.69416, 0.696703, 0.698467, 0.701375, 0.706221, 0.714212, 0.727362", \
            "0.722511, 0.725054, 0.726821, 0.729733, 0.734575, 0.742565, 0.755715", \
            "0.7513, 0.753844, 0.755611, 0.758525, 0.763363, 0.771355, 0.784507", \
            "0.808712, 0.811267, 0.813031, 0.815937, 0.820777, 0.828771, 0.841925", \
            "0.905005, 0.907547, 0.909313, 0.912223, 0.917067, 0.925056, 0.938205", \
            "1.0399, 1.04244, 1.04421, 1.04711, 1.05196, 1.05994, 1.07308", \
            "1.22502, 1.22757, 1.22934, 1.23226, 1.23711, 1.24512, 1.2583" \
          );
        }
        fall_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.151335, 0.154097, 0.155926, 0.159417, 0.164804, 0.174107, 0.189803", \
            "0.151238, 0.154039, 0.156168, 0.159476, 0.165043, 0.17425, 0.18973", \
            "0.151153, 0.154071, 0.156154, 0.1594, 0.165033, 0.17425, 0.189691", \
            "0.15122, 0.154214, 0.156181, 0.159352, 0.164996, 0.174289, 0.189681", \
            "0.151292, 0.15398, 0.156085, 0.159516, 0.164937, 0.1742, 0.189822", \
            "0.151274, 0.154225, 0.156195, 0.15938, 0.165129, 0.17446, 0.18985", \
            "0.151751, 0.154533, 0.156672, 0.159994, 0.165517, 0.174714, 0.190227" \
          );
        }
      }
      timing () {
        related_pin : "ODT_EN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.327647, 0.332609, 0.336101, 0.341825, 0.35143, 0.367447, 0.394084", \
            "0.357726, 0.362703, 0.366182, 0.371914, 0.381515, 0.397512, 0.424154", \
            "0.380586, 0.385585, 0.389029, 0.394787, 0.404388, 0.420372, 0.446992", \
            "0.412533, 0.417537, 0.420988, 0.426743, 0.436339, 0.452314, 0.478927", \
            "0.455004, 0.460011, 0.463473, 0.469229, 0.478827, 0.494823, 0.521435", \
            "0.509599, 0.514681, 0.518195, 0.524011, 0.533692, 0.549754, 0.576404", \
            "0.575669, 0.58107, 0.584817, 0.590948, 0.601087, 0.617673, 0.644746" \
          );
        }
        rise_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.290378, 0.297219, 0.301765, 0.309819, 0.323746, 0.344897, 0.382086", \
            "0.290306, 0.297058, 0.30155, 0.309896, 0.323429, 0.34533, 0.38228", \
            "0.290857, 0.297746, 0.302844, 0.310836, 0.323242, 0.346012, 0.382872", \
            "0.2937, 0.300153, 0.305219, 0.313152, 0.325406, 0.347855, 0.384155", \
            "0.298113, 0.304672, 0.309389, 0.316786, 0.329886, 0.351336, 0.386935", \
            "0.302407, 0.308938, 0.313691, 0.321454, 0.334417, 0.356019, 0.392124", \
            "0.305105, 0.311819, 0.316468, 0.324259, 0.33726, 0.358786, 0.395167" \
          );
        }
        cell_fall (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.33657, 0.340825, 0.343765, 0.348593, 0.356594, 0.370161, 0.392416", \
            "0.361093, 0.365272, 0.368166, 0.373031, 0.381176, 0.394506, 0.416893", \
            "0.381446, 0.385627, 0.388604, 0.393485, 0.401558, 0.414994, 0.437229", \
            "0.412234, 0.416412, 0.41933, 0.424247, 0.432373, 0.445773, 0.468145", \
            "0.457497, 0.461723, 0.464646, 0.469451, 0.477652, 0.491099, 0.513566", \
            "0.524207, 0.528427, 0.531348, 0.536199, 0.544392, 0.557905, 0.580395", \
            "0.619749, 0.623983, 0.626911, 0.631719, 0.639808, 0.653314, 0.67577" \
          );
        }
        fall_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.231587, 0.237809, 0.242075, 0.248724, 0.258992, 0.276656, 0.305391", \
            "0.232736, 0.238276, 0.241964, 0.24782, 0.258474, 0.276345, 0.305348", \
            "0.232746, 0.23788, 0.241334, 0.247586, 0.258995, 0.275729, 0.305263", \
            "0.232896, 0.238089, 0.241578, 0.248192, 0.259597, 0.276335, 0.306198", \
            "0.231877, 0.23766, 0.241495, 0.247753, 0.258954, 0.276871, 0.306308", \
            "0.232234, 0.238264, 0.242519, 0.249169, 0.259479, 0.278342, 0.308068", \
            "0.231628, 0.237279, 0.241046, 0.247776, 0.258987, 0.277252, 0.307584" \
          );
        }
      }
      timing () {
        related_pin : "BIT_CAL_P";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.567084, 0.577068, 0.584013, 0.595503, 0.614722, 0.646722, 0.699959", \
            "0.598191, 0.608191, 0.615131, 0.626622, 0.645858, 0.677854, 0.731108", \
            "0.625557, 0.635567, 0.642507, 0.654003, 0.673253, 0.705255, 0.758529", \
            "0.66415, 0.674157, 0.681106, 0.69261, 0.711868, 0.74389, 0.797187", \
            "0.714324, 0.724342, 0.731324, 0.742838, 0.76208, 0.794146, 0.847468", \
            "0.776345, 0.786363, 0.793335, 0.804858, 0.82412, 0.856193, 0.909543", \
            "0.846338, 0.856374, 0.863342, 0.874862, 0.894139, 0.926239, 0.979593" \
          );
        }
        rise_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.627301, 0.64083, 0.650415, 0.666952, 0.69363, 0.738477, 0.813977", \
            "0.627281, 0.640636, 0.65085, 0.666898, 0.694063, 0.738805, 0.813664", \
            "0.627245, 0.640934, 0.651021, 0.666885, 0.694202, 0.738922, 0.813502", \
            "0.627259, 0.641258, 0.651222, 0.666911, 0.694397, 0.739085, 0.813399", \
            "0.627317, 0.641645, 0.651484, 0.66699, 0.694632, 0.739302, 0.813344", \
            "0.627705, 0.641515, 0.651605, 0.667469, 0.694658, 0.739619, 0.813891", \
            "0.628691, 0.642769, 0.652139, 0.668396, 0.695032, 0.739706, 0.815486" \
          );
        }
        cell_fall (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.33278, 0.33678, 0.339549, 0.344101, 0.351867, 0.364652, 0.386028", \
            "0.360586, 0.364645, 0.36745, 0.372055, 0.379688, 0.392584, 0.413859", \
            "0.386048, 0.390077, 0.392864, 0.397443, 0.40511, 0.417992, 0.439331", \
            "0.424349, 0.428385, 0.431176, 0.435761, 0.443419, 0.456317, 0.477655", \
            "0.479566, 0.483574, 0.486348, 0.490907, 0.498679, 0.511475, 0.532729", \
            "0.560139, 0.56417, 0.566959, 0.571541, 0.579263, 0.592119, 0.6135", \
            "0.678162, 0.682199, 0.684991, 0.68958, 0.697302, 0.710145, 0.73154" \
          );
        }
        fall_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.220645, 0.226175, 0.229852, 0.235683, 0.245814, 0.263754, 0.292543", \
            "0.219581, 0.225312, 0.229515, 0.236071, 0.246206, 0.263567, 0.292646", \
            "0.220058, 0.226001, 0.229921, 0.236086, 0.245734, 0.263717, 0.292616", \
            "0.220076, 0.226021, 0.229946, 0.236117, 0.245771, 0.263734, 0.29263", \
            "0.219122, 0.224409, 0.228555, 0.235031, 0.24507, 0.262974, 0.292078", \
            "0.220724, 0.226084, 0.229668, 0.235369, 0.246477, 0.263758, 0.292512", \
            "0.221449, 0.226428, 0.229778, 0.236265, 0.247261, 0.26369, 0.292991" \
          );
        }
      }
      internal_power () {
        related_pin : "DATA_IN";
        rise_power (POWER_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.19388, 0.193946, 0.193991, 0.194064, 0.194183, 0.19437, 0.194651", \
            "0.1913, 0.191385, 0.191444, 0.19154, 0.191695, 0.19194, 0.192312", \
            "0.190486, 0.190562, 0.190615, 0.190701, 0.190842, 0.191067, 0.191416", \
            "0.191002, 0.191052, 0.191086, 0.191144, 0.191239, 0.191396, 0.191648", \
            "0.195827, 0.195819, 0.195814, 0.195806, 0.195797, 0.195789, 0.195788", \
            "0.211874, 0.211778, 0.211713, 0.211608, 0.211439, 0.211172, 0.210765", \
            "0.249696, 0.2495, 0.249366, 0.249146, 0.248786, 0.248207, 0.247295" \
          );
        }
        fall_power (POWER_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.0907524, 0.0908338, 0.0908896, 0.0909801, 0.0911272, 0.0913601, 0.0917166", \
            "0.0889651, 0.0890366, 0.0890859, 0.0891662, 0.0892979, 0.0895092, 0.0898395", \
            "0.0882634, 0.0883255, 0.0883683, 0.0884383, 0.0885533, 0.0887387, 0.0890312", \
            "0.0881016, 0.0881522, 0.088187, 0.0882438, 0.088337, 0.0884868, 0.088723", \
            "0.0897741, 0.0898101, 0.0898347, 0.0898748, 0.0899403, 0.090045, 0.0902088", \
            "0.0954955, 0.095518, 0.0955335, 0.0955587, 0.0955997, 0.0956652, 0.0957674", \
            "0.109172, 0.109186, 0.109196, 0.109211, 0.109236, 0.109276, 0.109339" \
          );
        }
      }
      internal_power () {
        related_pin : "GLOBAL_EN";
        rise_power (POWER_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.198288, 0.198256, 0.198235, 0.1982, 0.198145, 0.198061, 0.197937", \
            "0.19782, 0.197789, 0.197768, 0.197734, 0.19768, 0.197596, 0.197474", \
            "0.198027, 0.197997, 0.197977, 0.197944, 0.197893, 0.197813, 0.197695", \
            "0.199359, 0.199331, 0.199311, 0.19928, 0.199231, 0.199154, 0.199041", \
            "0.203643, 0.203615, 0.203596, 0.203565, 0.203515, 0.203439, 0.203327", \
            "0.214005, 0.213977, 0.213959, 0.213929, 0.213881, 0.213807, 0.213697", \
            "0.23664, 0.236616, 0.2366, 0.236572, 0.236527, 0.236455, 0.236344" \
          );
        }
        fall_power (POWER_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.100586, 0.100593, 0.100598, 0.100605, 0.100618, 0.100638, 0.100667", \
            "0.100035, 0.100042, 0.100046, 0.100054, 0.100066, 0.100086, 0.100116", \
            "0.100153, 0.10016, 0.100164, 0.100172, 0.100184, 0.100204, 0.100234", \
            "0.101163, 0.10117, 0.101174, 0.101182, 0.101194, 0.101214, 0.101243", \
            "0.10474, 0.104747, 0.104751, 0.104759, 0.10477, 0.104789, 0.104819", \
            "0.114158, 0.114164, 0.114168, 0.114175, 0.114187, 0.114205, 0.114233", \
            "0.135634, 0.135639, 0.135643, 0.135649, 0.135659, 0.135676, 0.135702" \
          );
        }
      }
      internal_power () {
        related_pin : "ODT_EN";
        rise_power (POWER_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.173767, 0.173772, 0.173776, 0.173782, 0.173791, 0.173806, 0.173828", \
            "0.172853, 0.172858, 0.172862, 0.172867, 0.172876, 0.172889, 0.172909", \
            "0.173128, 0.173132, 0.173136, 0.173141, 0.173148, 0.17316, 0.173178", \
            "0.174661, 0.174666, 0.174669, 0.174674, 0.174682, 0.174694, 0.174711", \
            "0.179161, 0.179166, 0.17917, 0.179176, 0.179185, 0.179198, 0.179218", \
            "0.189847, 0.189853, 0.189858, 0.189865, 0.189876, 0.189893, 0.189917", \
            "0.213323, 0.21333, 0.213336, 0.213344, 0.213358, 0.213378, 0.213408" \
          );
        }
        fall_power (POWER_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.114018, 0.11403, 0.114039, 0.114052, 0.114073, 0.114105, 0.114151", \
            "0.112344, 0.112357, 0.112366, 0.11238, 0.112402, 0.112435, 0.112482", \
            "0.111829, 0.111843, 0.111852, 0.111866, 0.111889, 0.111923, 0.111971", \
            "0.11216, 0.112174, 0.112184, 0.112199, 0.112222, 0.112257, 0.112307", \
            "0.115432, 0.115446, 0.115456, 0.115472, 0.115497, 0.115535, 0.115589", \
            "0.124805, 0.124823, 0.124834, 0.124853, 0.124883, 0.124927, 0.124991", \
            "0.146537, 0.146558, 0.146573, 0.146596, 0.146634, 0.14669, 0.146772" \
          );
        }
      }
      internal_power () {
        related_pin : "BIT_CAL_P";
        rise_power (POWER_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.126072, 0.126065, 0.126059, 0.126046, 0.126018, 0.125944, 0.125714", \
            "0.12581, 0.125806, 0.125803, 0.125797, 0.125781, 0.125738, 0.125593", \
            "0.125904, 0.125903, 0.125902, 0.1259, 0.125892, 0.125869, 0.125782", \
            "0.126425, 0.126427, 0.126428, 0.12643, 0.126431, 0.126428, 0.126403", \
            "0.127909, 0.127912, 0.127914, 0.127918, 0.127923, 0.127931, 0.12794", \
            "0.131396, 0.131401, 0.131403, 0.131408, 0.131415, 0.131426, 0.131441", \
            "0.139083, 0.139087, 0.13909, 0.139096, 0.139104, 0.139116, 0.139135" \
          );
        }
        fall_power (POWER_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.0303822, 0.0303973, 0.0304074, 0.0304236, 0.0304489, 0.0304871, 0.0305413", \
            "0.0302224, 0.0302376, 0.0302478, 0.030264, 0.0302895, 0.0303278, 0.0303823", \
            "0.030328, 0.0303437, 0.0303542, 0.0303709, 0.0303972, 0.0304368, 0.0304931", \
            "0.0308165, 0.0308329, 0.030844, 0.0308616, 0.0308893, 0.0309311, 0.0309908", \
            "0.0321904, 0.0322081, 0.03222, 0.032239, 0.032269, 0.0323145, 0.0323797", \
            "0.035519, 0.0355385, 0.0355516, 0.0355726, 0.0356059, 0.0356566, 0.03573", \
            "0.042903, 0.0429242, 0.0429386, 0.0429616, 0.0429983, 0.0430548, 0.0431376" \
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
            "0.530596, 0.532189, 0.533323, 0.535189, 0.538293, 0.543415, 0.551974", \
            "0.549847, 0.55147, 0.552597, 0.554452, 0.557538, 0.56265, 0.571217", \
            "0.569399, 0.571025, 0.572152, 0.574008, 0.577097, 0.582204, 0.590775", \
            "0.610433, 0.612063, 0.613194, 0.615056, 0.618153, 0.623265, 0.631847", \
            "0.689869, 0.691505, 0.69264, 0.694509, 0.697617, 0.702746, 0.711358", \
            "0.829779, 0.831576, 0.832823, 0.834879, 0.838343, 0.844072, 0.853526", \
            "1.03658, 1.03893, 1.04056, 1.04326, 1.04777, 1.05523, 1.06755" \
          );
        }
        rise_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.182024, 0.183985, 0.185471, 0.188021, 0.192086, 0.198613, 0.209758", \
            "0.181967, 0.184171, 0.185662, 0.188059, 0.191895, 0.198801, 0.21", \
            "0.181955, 0.184168, 0.185666, 0.188072, 0.191922, 0.198807, 0.209991", \
            "0.181932, 0.184106, 0.185644, 0.188112, 0.192055, 0.198754, 0.209882", \
            "0.181929, 0.184152, 0.185657, 0.188073, 0.191938, 0.198797, 0.209912", \
            "0.199016, 0.201115, 0.202536, 0.204822, 0.209115, 0.215796, 0.227221", \
            "0.249538, 0.25208, 0.253805, 0.256616, 0.261864, 0.269884, 0.283685" \
          );
        }
        cell_fall (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.107676, 0.108712, 0.10943, 0.110643, 0.112659, 0.115995, 0.121565", \
            "0.130838, 0.131902, 0.132639, 0.133851, 0.135877, 0.139279, 0.14492", \
            "0.154562, 0.155624, 0.156361, 0.157574, 0.159592, 0.163002, 0.168653", \
            "0.196239, 0.197525, 0.19842, 0.19989, 0.202333, 0.206374, 0.213", \
            "0.259426, 0.261081, 0.262229, 0.264119, 0.267265, 0.272448, 0.280932", \
            "0.351595, 0.353823, 0.35537, 0.357912, 0.362138, 0.369087, 0.380424", \
            "0.482725, 0.485775, 0.487885, 0.49135, 0.497117, 0.506583, 0.521994" \
          );
        }
        fall_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.122795, 0.124221, 0.125189, 0.126887, 0.129667, 0.134381, 0.142173", \
            "0.122614, 0.124028, 0.124986, 0.126597, 0.129352, 0.133982, 0.141844", \
            "0.129081, 0.130383, 0.131264, 0.132765, 0.1353, 0.139561, 0.146729", \
            "0.152231, 0.15345, 0.154268, 0.155575, 0.157785, 0.161479, 0.167869", \
            "0.201151, 0.202565, 0.203508, 0.205, 0.207626, 0.21185, 0.219054", \
            "0.286373, 0.288082, 0.289282, 0.291174, 0.2943, 0.299419, 0.308068", \
            "0.429241, 0.431536, 0.433213, 0.435859, 0.439984, 0.447095, 0.458494" \
          );
        }
      }
      timing () {
        related_pin : "GLOBAL_EN";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.698909, 0.700433, 0.701491, 0.703237, 0.706202, 0.711114, 0.719257", \
            "0.727242, 0.72878, 0.729848, 0.731608, 0.734542, 0.739463, 0.747615", \
            "0.756027, 0.757553, 0.758613, 0.760361, 0.763336, 0.768255, 0.776415", \
            "0.813885, 0.815408, 0.816466, 0.818222, 0.821195, 0.826105, 0.834271", \
            "0.917197, 0.918714, 0.919768, 0.921529, 0.92449, 0.929384, 0.937536", \
            "1.071, 1.07254, 1.0736, 1.07537, 1.0783, 1.08318, 1.09137", \
            "1.29345, 1.29498, 1.29605, 1.2978, 1.30072, 1.30563, 1.31377" \
          );
        }
        rise_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.183315, 0.185274, 0.186663, 0.189213, 0.193283, 0.199694, 0.210958", \
            "0.183365, 0.185397, 0.186778, 0.189008, 0.19324, 0.199801, 0.211107", \
            "0.183308, 0.185258, 0.186697, 0.189233, 0.193282, 0.199731, 0.210935", \
            "0.183242, 0.185223, 0.186777, 0.189273, 0.193263, 0.199795, 0.210833", \
            "0.183221, 0.185312, 0.186847, 0.189313, 0.19326, 0.199863, 0.210797", \
            "0.182855, 0.185043, 0.186527, 0.188913, 0.192742, 0.199543, 0.210701", \
            "0.182499, 0.184556, 0.185956, 0.188213, 0.192254, 0.198911, 0.21009" \
          );
        }
        cell_fall (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.36249, 0.364994, 0.366689, 0.369343, 0.373568, 0.379968, 0.389622", \
            "0.397082, 0.399474, 0.401085, 0.403642, 0.407688, 0.413931, 0.423343", \
            "0.426041, 0.428585, 0.430285, 0.432993, 0.437254, 0.443716, 0.453428", \
            "0.46785, 0.470976, 0.47312, 0.47662, 0.482197, 0.490494, 0.502063", \
            "0.520904, 0.523993, 0.526141, 0.529689, 0.535717, 0.546129, 0.563296", \
            "0.598737, 0.601894, 0.604088, 0.607731, 0.613826, 0.624005, 0.640925", \
            "0.695687, 0.698838, 0.701025, 0.704656, 0.710723, 0.720829, 0.73765" \
          );
        }
        fall_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.284318, 0.285824, 0.286846, 0.288474, 0.291274, 0.295909, 0.303626", \
            "0.282598, 0.284002, 0.285036, 0.286691, 0.289432, 0.294007, 0.301749", \
            "0.284459, 0.285858, 0.286804, 0.288462, 0.291181, 0.295752, 0.303319", \
            "0.294406, 0.295812, 0.296805, 0.298392, 0.301085, 0.305585, 0.313125", \
            "0.310725, 0.312108, 0.313042, 0.314727, 0.317393, 0.321918, 0.32956", \
            "0.340749, 0.342178, 0.34314, 0.344685, 0.347322, 0.351637, 0.358797", \
            "0.381819, 0.383823, 0.38513, 0.387225, 0.390455, 0.395463, 0.403006" \
          );
        }
      }
      timing () {
        related_pin : "ODT_EN";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.332682, 0.3348, 0.336267, 0.33868, 0.342685, 0.349279, 0.360087", \
            "0.351555, 0.353654, 0.355109, 0.357504, 0.361485, 0.368047, 0.379154", \
            "0.37388, 0.375929, 0.377374, 0.379846, 0.383943, 0.390675, 0.401682", \
            "0.417598, 0.41967, 0.42117, 0.423635, 0.427726, 0.434453, 0.445468", \
            "0.487229, 0.489375, 0.490862, 0.493309, 0.497376, 0.50408, 0.515233", \
            "0.590913, 0.593038, 0.594511, 0.596937, 0.600972, 0.60763, 0.618824", \
            "0.741748, 0.743864, 0.745335, 0.747772, 0.75189, 0.758673, 0.769801" \
          );
        }
        rise_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.250254, 0.252769, 0.254489, 0.257928, 0.263946, 0.273246, 0.287223", \
            "0.250507, 0.253617, 0.25573, 0.259128, 0.264573, 0.273082, 0.288128", \
            "0.250929, 0.253572, 0.255375, 0.258296, 0.26365, 0.273456, 0.288059", \
            "0.250747, 0.253256, 0.254971, 0.258204, 0.264212, 0.273466, 0.287318", \
            "0.252093, 0.254715, 0.256499, 0.259411, 0.265173, 0.274341, 0.288033", \
            "0.255985, 0.258534, 0.260268, 0.26307, 0.267595, 0.276176, 0.289757", \
            "0.266945, 0.269464, 0.271171, 0.273914, 0.278492, 0.286583, 0.299713" \
          );
        }
        cell_fall (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.233297, 0.234863, 0.235948, 0.237734, 0.240733, 0.245706, 0.253928", \
            "0.262934, 0.2645, 0.265585, 0.267381, 0.270402, 0.275372, 0.283634", \
            "0.293626, 0.295188, 0.296282, 0.298082, 0.301069, 0.306048, 0.314277", \
            "0.343119, 0.34466, 0.345744, 0.347527, 0.350486, 0.355425, 0.3636", \
            "0.408816, 0.41036, 0.411429, 0.413189, 0.41614, 0.421054, 0.429201", \
            "0.493957, 0.495517, 0.496599, 0.498378, 0.501337, 0.506298, 0.51451", \
            "0.602143, 0.603767, 0.604894, 0.606751, 0.60986, 0.615009, 0.623521" \
          );
        }
        fall_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.188035, 0.19, 0.191337, 0.193494, 0.196974, 0.203542, 0.213767", \
            "0.188088, 0.189919, 0.191169, 0.193345, 0.197267, 0.203369, 0.214108", \
            "0.18675, 0.188745, 0.1901, 0.192284, 0.195802, 0.202222, 0.212323", \
            "0.185493, 0.187495, 0.188852, 0.191038, 0.194561, 0.200762, 0.210987", \
            "0.18447, 0.186449, 0.187831, 0.190053, 0.193615, 0.199552, 0.209889", \
            "0.190933, 0.192661, 0.193838, 0.195935, 0.199679, 0.205488, 0.2156", \
            "0.207936, 0.209766, 0.211004, 0.212996, 0.216188, 0.221894, 0.231465" \
          );
        }
      }
      timing () {
        related_pin : "BIT_CAL_N";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.299454, 0.30145, 0.302833, 0.305112, 0.308902, 0.315156, 0.325924", \
            "0.326311, 0.328262, 0.32965, 0.331999, 0.335897, 0.342305, 0.352791", \
            "0.354354, 0.356304, 0.357726, 0.360073, 0.363967, 0.370371, 0.380854", \
            "0.40668, 0.408675, 0.410058, 0.412337, 0.416127, 0.422389, 0.433163", \
            "0.485275, 0.487311, 0.488724, 0.491048, 0.494911, 0.501277, 0.511824", \
            "0.596384, 0.598365, 0.59974, 0.602008, 0.605793, 0.612235, 0.622785", \
            "0.758531, 0.760579, 0.76202, 0.764399, 0.768354, 0.774878, 0.785602" \
          );
        }
        rise_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.231985, 0.235234, 0.23743, 0.240952, 0.246571, 0.255296, 0.268552", \
            "0.233124, 0.235775, 0.237581, 0.240502, 0.245249, 0.254656, 0.270368", \
            "0.233171, 0.235812, 0.237612, 0.240525, 0.245257, 0.254782, 0.270425", \
            "0.232877, 0.23603, 0.238169, 0.241611, 0.24711, 0.255664, 0.269187", \
            "0.236976, 0.239639, 0.24145, 0.24437, 0.249077, 0.258593, 0.273537", \
            "0.245326, 0.248159, 0.250076, 0.253155, 0.25808, 0.265884, 0.279691", \
            "0.265867, 0.268143, 0.269691, 0.272191, 0.276268, 0.284908, 0.297575" \
          );
        }
        cell_fall (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.354699, 0.357768, 0.359907, 0.363436, 0.369347, 0.379172, 0.395527", \
            "0.385921, 0.388995, 0.391137, 0.394674, 0.400593, 0.410435, 0.42681", \
            "0.413375, 0.416455, 0.418595, 0.422139, 0.42806, 0.437915, 0.454308", \
            "0.453948, 0.457029, 0.45917, 0.462713, 0.468632, 0.47849, 0.494887", \
            "0.507667, 0.510753, 0.512898, 0.516446, 0.522375, 0.532256, 0.548738", \
            "0.576591, 0.579665, 0.581802, 0.58534, 0.591253, 0.601097, 0.617474", \
            "0.663385, 0.666452, 0.668588, 0.672122, 0.678028, 0.687857, 0.704212" \
          );
        }
        fall_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.375829, 0.379802, 0.382513, 0.38726, 0.395599, 0.408565, 0.431169", \
            "0.376, 0.379996, 0.382723, 0.38719, 0.395612, 0.408698, 0.431339", \
            "0.376006, 0.380046, 0.3828, 0.387258, 0.395661, 0.408875, 0.431357", \
            "0.376243, 0.380296, 0.383058, 0.387527, 0.395818, 0.409083, 0.431511", \
            "0.377609, 0.381673, 0.384442, 0.38892, 0.39705, 0.410368, 0.432678", \
            "0.379587, 0.38393, 0.386886, 0.391646, 0.399299, 0.412509, 0.433885", \
            "0.387543, 0.39133, 0.393913, 0.398446, 0.406437, 0.419045, 0.440998" \
          );
        }
      }
      internal_power () {
        related_pin : "DATA_IN";
        rise_power (POWER_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.162963, 0.162991, 0.16301, 0.163042, 0.163093, 0.163174, 0.163302", \
            "0.161753, 0.16178, 0.161799, 0.16183, 0.16188, 0.161961, 0.162086", \
            "0.161217, 0.161244, 0.161263, 0.161294, 0.161344, 0.161423, 0.161547", \
            "0.160887, 0.160916, 0.160935, 0.160967, 0.161019, 0.161102, 0.16123", \
            "0.161593, 0.161624, 0.161645, 0.16168, 0.161737, 0.161827, 0.161967", \
            "0.165833, 0.165866, 0.165889, 0.165926, 0.165988, 0.166086, 0.166238", \
            "0.176918, 0.176952, 0.176977, 0.177016, 0.177081, 0.177186, 0.177353" \
          );
        }
        fall_power (POWER_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.11276, 0.112803, 0.112833, 0.112881, 0.112959, 0.113081, 0.113267", \
            "0.11035, 0.1104, 0.110434, 0.11049, 0.110581, 0.110724, 0.110944", \
            "0.109594, 0.109643, 0.109676, 0.10973, 0.109818, 0.109958, 0.110172", \
            "0.110057, 0.110099, 0.110127, 0.110173, 0.110249, 0.110369, 0.110556", \
            "0.114466, 0.114486, 0.114499, 0.114521, 0.114556, 0.114612, 0.114694", \
            "0.127934, 0.127919, 0.127909, 0.127892, 0.127863, 0.127816, 0.127738", \
            "0.159311, 0.159246, 0.1592, 0.159126, 0.159003, 0.158801, 0.158475" \
          );
        }
      }
      internal_power () {
        related_pin : "GLOBAL_EN";
        rise_power (POWER_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.127286, 0.127284, 0.127283, 0.127282, 0.127278, 0.127271, 0.127257", \
            "0.126996, 0.126995, 0.126995, 0.126994, 0.126992, 0.126988, 0.126979", \
            "0.127053, 0.127052, 0.127052, 0.127051, 0.12705, 0.127046, 0.127039", \
            "0.127647, 0.127646, 0.127645, 0.127644, 0.127642, 0.127638, 0.127631", \
            "0.129819, 0.129817, 0.129815, 0.129813, 0.129808, 0.1298, 0.129785", \
            "0.134949, 0.134946, 0.134945, 0.134942, 0.134937, 0.13493, 0.134918", \
            "0.147901, 0.147901, 0.147901, 0.147901, 0.147901, 0.147901, 0.1479" \
          );
        }
        fall_power (POWER_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.158104, 0.158086, 0.158073, 0.158053, 0.15802, 0.157966, 0.157881", \
            "0.158221, 0.158206, 0.158196, 0.158179, 0.158151, 0.158105, 0.158031", \
            "0.158394, 0.158386, 0.15838, 0.15837, 0.158354, 0.158325, 0.158278", \
            "0.159498, 0.159499, 0.159499, 0.159498, 0.159497, 0.159494, 0.159483", \
            "0.163178, 0.163187, 0.163193, 0.163202, 0.163216, 0.163237, 0.163265", \
            "0.172948, 0.172962, 0.172972, 0.172988, 0.173013, 0.173052, 0.173108", \
            "0.195583, 0.195598, 0.195608, 0.195625, 0.195653, 0.195697, 0.195764" \
          );
        }
      }
      internal_power () {
        related_pin : "ODT_EN";
        rise_power (POWER_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.112274, 0.112265, 0.112259, 0.112248, 0.11223, 0.1122, 0.112149", \
            "0.110653, 0.110647, 0.110643, 0.110636, 0.110624, 0.110603, 0.110567", \
            "0.110206, 0.110204, 0.110202, 0.1102, 0.110195, 0.110186, 0.11017", \
            "0.110719, 0.110721, 0.110723, 0.110725, 0.11073, 0.110736, 0.110744", \
            "0.11395, 0.113955, 0.113958, 0.113963, 0.113971, 0.113984, 0.114004", \
            "0.123133, 0.123136, 0.123139, 0.123143, 0.12315, 0.123161, 0.12318", \
            "0.144583, 0.144583, 0.144584, 0.144585, 0.144587, 0.14459, 0.144596" \
          );
        }
        fall_power (POWER_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.174084, 0.174069, 0.174058, 0.174041, 0.174014, 0.17397, 0.173902", \
            "0.173132, 0.173119, 0.173109, 0.173094, 0.17307, 0.173031, 0.17297", \
            "0.173359, 0.173349, 0.173342, 0.173331, 0.173312, 0.173282, 0.173234", \
            "0.174853, 0.174847, 0.174843, 0.174837, 0.174826, 0.174808, 0.174778", \
            "0.179268, 0.179266, 0.179265, 0.179263, 0.179258, 0.179251, 0.179238", \
            "0.189767, 0.189766, 0.189765, 0.189764, 0.189763, 0.18976, 0.189755", \
            "0.212725, 0.212723, 0.212722, 0.212719, 0.212715, 0.212709, 0.212699" \
          );
        }
      }
      internal_power () {
        related_pin : "BIT_CAL_N";
        rise_power (POWER_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.0669073, 0.0669171, 0.0669237, 0.0669346, 0.0669522, 0.0669803, 0.0670239", \
            "0.0664884, 0.0664984, 0.0665053, 0.0665165, 0.0665348, 0.0665639, 0.0666094", \
            "0.0663209, 0.0663311, 0.0663381, 0.0663496, 0.0663683, 0.0663985, 0.0664457", \
            "0.0664318, 0.0664415, 0.0664482, 0.0664592, 0.0664772, 0.0665065, 0.0665529", \
            "0.067375, 0.0673828, 0.0673882, 0.067397, 0.0674117, 0.0674357, 0.0674746", \
            "0.0701683, 0.0701727, 0.0701758, 0.0701809, 0.0701895, 0.0702039, 0.0702281", \
            "0.0769636, 0.0769631, 0.0769627, 0.0769622, 0.0769617, 0.0769615, 0.0769628" \
          );
        }
        fall_power (POWER_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.0438849, 0.043885, 0.0438851, 0.0438852, 0.0438852, 0.0438847, 0.0438827", \
            "0.0437205, 0.0437216, 0.0437224, 0.0437237, 0.0437256, 0.0437284, 0.0437321", \
            "0.0437746, 0.0437764, 0.0437777, 0.0437797, 0.0437829, 0.043788, 0.0437954", \
            "0.0441968, 0.0441991, 0.0442006, 0.0442031, 0.0442071, 0.0442135, 0.0442233", \
            "0.0455084, 0.0455104, 0.0455118, 0.0455141, 0.0455178, 0.0455239, 0.0455334", \
            "0.0487804, 0.0487812, 0.0487818, 0.0487827, 0.0487843, 0.048787, 0.0487916", \
            "0.0561646, 0.0561625, 0.0561611, 0.0561587, 0.056155, 0.0561493, 0.0561409" \
          );
        }
      }
    }
    pin (DATA_IN) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0455927;
      rise_capacitance : 0.0456339;
      fall_capacitance : 0.0455514;
    }
    pin (GLOBAL_EN) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.015633;
      rise_capacitance : 0.015675;
      fall_capacitance : 0.0155911;
    }
    pin (ODT_EN) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0132875;
      rise_capacitance : 0.0133339;
      fall_capacitance : 0.013241;
    }
    pin (BIT_CAL_P) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00519445;
      rise_capacitance : 0.00516426;
      fall_capacitance : 0.00522465;
    }
    pin (BIT_CAL_N) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00494526;
      rise_capacitance : 0.00491588;
      fall_capacitance : 0.00497464;
    }
  }
}
