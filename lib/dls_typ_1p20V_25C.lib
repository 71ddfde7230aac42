/* dls_typ_1p20V_25C: AGLO cells at tt, 1.2 V, 25 C. Written by aglo characterise from ngspice runs on the netlists
   of signoff extract; inputs are driven by straight ramps whose 20 to 80 % time is the slew.
   ag_pdslice_2's load index is the total capacitance on each output pin, up to max_capacitance,
   its greatest load (24 fF on GATE_N and 60 fF on GATE_P). During each arc the other output carries its
   greatest load, whose charging energy is left out of the internal power. */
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
      min_capacitance : 0.000617284;
      max_capacitance : 0.06;
      timing () {
        related_pin : "DATA_IN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.0772101, 0.109024, 0.130345, 0.165044, 0.179471, 0.193871, 0.208221", \
            "0.100054, 0.132074, 0.153885, 0.189287, 0.203953, 0.218565, 0.233104", \
            "0.121036, 0.155278, 0.176706, 0.212083, 0.226804, 0.241483, 0.256091", \
            "0.149661, 0.192999, 0.219283, 0.258788, 0.274318, 0.288773, 0.303301", \
            "0.189216, 0.246648, 0.280643, 0.330559, 0.349849, 0.368437, 0.386414", \
            "0.239956, 0.318199, 0.364271, 0.431265, 0.456894, 0.481429, 0.505014", \
            "0.300616, 0.407912, 0.471131, 0.563013, 0.598117, 0.631669, 0.663892" \
          );
        }
        rise_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.0685141, 0.110676, 0.139662, 0.18762, 0.207855, 0.228234, 0.2489", \
            "0.0692457, 0.109872, 0.139214, 0.187455, 0.207781, 0.228339, 0.249069", \
            "0.0816066, 0.116781, 0.143016, 0.188236, 0.207783, 0.227787, 0.248522", \
            "0.107356, 0.143272, 0.165363, 0.205211, 0.222947, 0.241291, 0.260141", \
            "0.150186, 0.190854, 0.216356, 0.257731, 0.274675, 0.291749, 0.308593", \
            "0.219418, 0.270648, 0.301824, 0.350314, 0.369937, 0.389429, 0.408833", \
            "0.328802, 0.39791, 0.4389, 0.501673, 0.526704, 0.551386, 0.575589" \
          );
        }
        cell_fall (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.643297, 0.686636, 0.713857, 0.755913, 0.772791, 0.789359, 0.805673", \
            "0.669989, 0.712957, 0.739978, 0.781931, 0.798791, 0.815353, 0.831677", \
            "0.697, 0.739663, 0.766533, 0.808274, 0.825073, 0.841589, 0.857874", \
            "0.752042, 0.794471, 0.821113, 0.862536, 0.879218, 0.89563, 0.911822", \
            "0.858725, 0.901094, 0.927576, 0.968684, 0.985238, 1.00153, 1.0176", \
            "1.04279, 1.08448, 1.11065, 1.15126, 1.16764, 1.18376, 1.19968", \
            "1.32264, 1.37201, 1.40315, 1.45164, 1.47114, 1.4903, 1.50916" \
          );
        }
        fall_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.109606, 0.148142, 0.17437, 0.217696, 0.235778, 0.253998, 0.272343", \
            "0.109885, 0.14872, 0.174849, 0.218004, 0.236212, 0.254356, 0.27255", \
            "0.109733, 0.148858, 0.175006, 0.218312, 0.236291, 0.254529, 0.272793", \
            "0.109845, 0.148849, 0.175022, 0.218462, 0.236479, 0.25469, 0.272947", \
            "0.109269, 0.148366, 0.174798, 0.218215, 0.236434, 0.254574, 0.27287", \
            "0.108704, 0.147559, 0.173877, 0.217345, 0.235475, 0.25373, 0.272273", \
            "0.123949, 0.170827, 0.202218, 0.253119, 0.27385, 0.294574, 0.315103" \
          );
        }
      }
      timing () {
        related_pin : "GLOBAL_EN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.464301, 0.621652, 0.673432, 0.754135, 0.788438, 0.82291, 0.857515", \
            "0.497734, 0.655232, 0.707048, 0.787786, 0.822097, 0.856575, 0.891185", \
            "0.530478, 0.688593, 0.740504, 0.821293, 0.855626, 0.89013, 0.924754", \
            "0.586262, 0.749881, 0.803115, 0.883948, 0.918289, 0.95282, 0.987472", \
            "0.663712, 0.836397, 0.905579, 0.986564, 1.02082, 1.05528, 1.0899", \
            "0.768423, 0.92832, 1.04438, 1.13034, 1.16432, 1.19864, 1.23314", \
            "0.900106, 1.05014, 1.1644, 1.31409, 1.34793, 1.3818, 1.41603" \
          );
        }
        rise_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.37336, 0.437257, 0.484676, 0.562084, 0.590968, 0.615108, 0.637994", \
            "0.37362, 0.437471, 0.484858, 0.562174, 0.59112, 0.615245, 0.638194", \
            "0.374199, 0.43801, 0.485332, 0.562631, 0.591579, 0.615792, 0.638691", \
            "0.380222, 0.443581, 0.490918, 0.568987, 0.599123, 0.625054, 0.647223", \
            "0.403463, 0.465924, 0.513292, 0.59326, 0.62612, 0.657675, 0.68612", \
            "0.434683, 0.505926, 0.551637, 0.631687, 0.665854, 0.700055, 0.733762", \
            "0.407853, 0.561114, 0.605905, 0.683983, 0.717433, 0.751228, 0.785559" \
          );
        }
        cell_fall (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.953317, 0.995739, 1.0222, 1.06308, 1.07952, 1.09569, 1.11164", \
            "0.983894, 1.02632, 1.05277, 1.09366, 1.1101, 1.12627, 1.14221", \
            "1.01456, 1.05702, 1.08346, 1.12437, 1.14081, 1.15697, 1.17292", \
            "1.07694, 1.1194, 1.14584, 1.18675, 1.20319, 1.21935, 1.2353", \
            "1.1989, 1.2413, 1.26775, 1.30862, 1.32506, 1.34123, 1.35718", \
            "1.39357, 1.43599, 1.46242, 1.5033, 1.51974, 1.53591, 1.55185", \
            "1.66133, 1.70373, 1.73019, 1.77108, 1.78754, 1.80372, 1.81968" \
          );
        }
        fall_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.108634, 0.146847, 0.173048, 0.216251, 0.234463, 0.252637, 0.271044", \
            "0.10864, 0.146846, 0.173047, 0.216246, 0.234465, 0.252642, 0.271041", \
            "0.108781, 0.146854, 0.172904, 0.216334, 0.234451, 0.252713, 0.271033", \
            "0.108778, 0.146849, 0.172912, 0.216333, 0.234457, 0.252707, 0.271032", \
            "0.108647, 0.146864, 0.173067, 0.216264, 0.234482, 0.252657, 0.271056", \
            "0.108855, 0.146949, 0.173063, 0.216375, 0.234498, 0.252686, 0.271097", \
            "0.108925, 0.147161, 0.173332, 0.216619, 0.234772, 0.253006, 0.271397" \
          );
        }
      }
      timing () {
        related_pin : "ODT_EN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.295767, 0.377033, 0.429482, 0.514682, 0.550151, 0.585652, 0.621107", \
            "0.329792, 0.410623, 0.462983, 0.548127, 0.583588, 0.619074, 0.654528", \
            "0.360744, 0.441753, 0.494143, 0.579296, 0.614745, 0.650239, 0.685671", \
            "0.406833, 0.490127, 0.542982, 0.62823, 0.663725, 0.699156, 0.734571", \
            "0.467726, 0.555369, 0.61046, 0.696442, 0.731946, 0.767368, 0.802808", \
            "0.549299, 0.636324, 0.695988, 0.785485, 0.821271, 0.856807, 0.892242", \
            "0.659099, 0.740966, 0.799564, 0.896034, 0.933798, 0.97026, 1.00606" \
          );
        }
        rise_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.183691, 0.278069, 0.344793, 0.457152, 0.504773, 0.552772, 0.601186", \
            "0.182786, 0.277343, 0.344146, 0.456915, 0.504532, 0.552626, 0.600823", \
            "0.183181, 0.277611, 0.344424, 0.456948, 0.504612, 0.552659, 0.601072", \
            "0.187302, 0.281523, 0.347922, 0.459025, 0.506329, 0.553926, 0.601837", \
            "0.193344, 0.289055, 0.355421, 0.466187, 0.512574, 0.559215, 0.60624", \
            "0.19245, 0.295881, 0.362964, 0.474682, 0.521317, 0.567988, 0.614777", \
            "0.182628, 0.299317, 0.368233, 0.48063, 0.528164, 0.575663, 0.623233" \
          );
        }
        cell_fall (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.337738, 0.401093, 0.443186, 0.511274, 0.539543, 0.56764, 0.595657", \
            "0.366845, 0.430265, 0.472295, 0.540415, 0.568669, 0.596744, 0.624758", \
            "0.393849, 0.457268, 0.499358, 0.567451, 0.595703, 0.623819, 0.651837", \
            "0.439637, 0.503124, 0.545259, 0.613399, 0.641677, 0.669806, 0.697839", \
            "0.507289, 0.570723, 0.612882, 0.681174, 0.709462, 0.737691, 0.765759", \
            "0.604164, 0.667344, 0.709438, 0.77783, 0.806197, 0.834487, 0.862641", \
            "0.745123, 0.807655, 0.849358, 0.917341, 0.945658, 0.973941, 1.00214" \
          );
        }
        fall_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.123133, 0.198548, 0.252426, 0.340728, 0.377727, 0.414582, 0.45121", \
            "0.123241, 0.198538, 0.252362, 0.340561, 0.377551, 0.41434, 0.450932", \
            "0.123054, 0.198589, 0.252128, 0.340546, 0.377389, 0.414249, 0.450872", \
            "0.123128, 0.198641, 0.252262, 0.340679, 0.377495, 0.414444, 0.451082", \
            "0.123278, 0.198791, 0.25235, 0.34111, 0.378265, 0.4151, 0.451914", \
            "0.122844, 0.198389, 0.252026, 0.341557, 0.378941, 0.416087, 0.453156", \
            "0.122506, 0.19688, 0.250367, 0.340463, 0.37812, 0.415851, 0.453445" \
          );
        }
      }
      timing () {
        related_pin : "BIT_CAL_P";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.465895, 0.61817, 0.722866, 0.894787, 0.966449, 1.0379, 1.10923", \
            "0.498961, 0.65118, 0.755953, 0.927913, 0.999594, 1.07108, 1.14242", \
            "0.532051, 0.684328, 0.789094, 0.961199, 1.03294, 1.10445, 1.17578", \
            "0.590436, 0.742744, 0.847544, 1.01978, 1.09158, 1.1631, 1.23452", \
            "0.672381, 0.824835, 0.929697, 1.10209, 1.17393, 1.24555, 1.31702", \
            "0.779424, 0.93173, 1.03673, 1.20928, 1.28119, 1.35291, 1.42445", \
            "0.912066, 1.06446, 1.16938, 1.34209, 1.41414, 1.48593, 1.55755" \
          );
        }
        rise_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.398185, 0.602001, 0.743628, 0.978758, 1.07712, 1.17535, 1.27356", \
            "0.39846, 0.602185, 0.743917, 0.97929, 1.07738, 1.17556, 1.27331", \
            "0.398719, 0.602338, 0.744107, 0.979348, 1.07758, 1.17578, 1.27378", \
            "0.399086, 0.602615, 0.744387, 0.979065, 1.07765, 1.17593, 1.27441", \
            "0.399674, 0.603322, 0.74502, 0.979781, 1.0783, 1.17656, 1.27494", \
            "0.400585, 0.604172, 0.745798, 0.980813, 1.07863, 1.17676, 1.27557", \
            "0.401822, 0.605212, 0.746894, 0.982209, 1.08026, 1.17777, 1.27625" \
          );
        }
        cell_fall (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.341642, 0.402262, 0.442398, 0.507418, 0.534418, 0.561347, 0.588214", \
            "0.371306, 0.43192, 0.47206, 0.537081, 0.564078, 0.591007, 0.617881", \
            "0.401588, 0.462211, 0.502361, 0.567387, 0.594384, 0.621314, 0.648193", \
            "0.454842, 0.515497, 0.555644, 0.620705, 0.64773, 0.674672, 0.701542", \
            "0.532868, 0.593557, 0.633725, 0.698852, 0.725883, 0.752833, 0.779731", \
            "0.642961, 0.703737, 0.743941, 0.80912, 0.836175, 0.863145, 0.890062", \
            "0.798791, 0.85979, 0.900093, 0.965333, 0.992414, 1.01941, 1.04632" \
          );
        }
        fall_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.118204, 0.188991, 0.239643, 0.324791, 0.360588, 0.396558, 0.432668", \
            "0.118197, 0.188985, 0.239673, 0.324806, 0.360607, 0.396582, 0.432651", \
            "0.118111, 0.188968, 0.239698, 0.324822, 0.360623, 0.3966, 0.43264", \
            "0.118255, 0.189017, 0.239714, 0.324755, 0.360638, 0.396602, 0.432681", \
            "0.118488, 0.189183, 0.239947, 0.324915, 0.360762, 0.396711, 0.432682", \
            "0.119296, 0.18959, 0.2402, 0.325035, 0.360843, 0.39676, 0.432741", \
            "0.121402, 0.190825, 0.240876, 0.325394, 0.361151, 0.397001, 0.433034" \
          );
        }
      }
      internal_power () {
        related_pin : "DATA_IN";
        rise_power (POWER_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.135605, 0.136401, 0.136745, 0.13712, 0.137213, 0.137273, 0.137301", \
            "0.133177, 0.134116, 0.134635, 0.135256, 0.135432, 0.135564, 0.135656", \
            "0.132408, 0.133153, 0.133627, 0.134242, 0.134427, 0.13457, 0.134675", \
            "0.131993, 0.132466, 0.132817, 0.133305, 0.133456, 0.133574, 0.133661", \
            "0.132723, 0.132767, 0.132913, 0.133151, 0.13322, 0.133268, 0.133292", \
            "0.136771, 0.136145, 0.135932, 0.135683, 0.135576, 0.135458, 0.135329", \
            "0.148181, 0.146822, 0.146146, 0.145191, 0.14481, 0.144431, 0.144056" \
          );
        }
        fall_power (POWER_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.0904598, 0.090674, 0.0908702, 0.0912019, 0.0913325, 0.091456, 0.0915721", \
            "0.0892578, 0.0893308, 0.0894587, 0.0897266, 0.0898437, 0.0899592, 0.0900712", \
            "0.088609, 0.0886082, 0.0886824, 0.0888798, 0.0889751, 0.0890727, 0.0891706", \
            "0.0880369, 0.087978, 0.0879933, 0.0880913, 0.0881492, 0.0882129, 0.0882806", \
            "0.0880074, 0.0879676, 0.0879531, 0.0879679, 0.0879861, 0.0880099, 0.0880383", \
            "0.0906916, 0.0906158, 0.0905473, 0.0904534, 0.0904238, 0.0903999, 0.090381", \
            "0.0988263, 0.098737, 0.0986512, 0.0985133, 0.0984612, 0.0984131, 0.0983691" \
          );
        }
      }
      internal_power () {
        related_pin : "GLOBAL_EN";
        rise_power (POWER_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.105482, 0.105057, 0.104753, 0.104379, 0.104254, 0.104131, 0.103995", \
            "0.105013, 0.104594, 0.104295, 0.103927, 0.103807, 0.103696, 0.103583", \
            "0.104812, 0.104404, 0.10411, 0.103751, 0.103636, 0.103532, 0.103434", \
            "0.1047, 0.104343, 0.104066, 0.103726, 0.103618, 0.103524, 0.10344", \
            "0.105215, 0.105018, 0.104767, 0.104437, 0.104331, 0.104239, 0.10416", \
            "0.107532, 0.107589, 0.107407, 0.107096, 0.106991, 0.106898, 0.106818", \
            "0.113531, 0.113887, 0.11384, 0.113599, 0.113497, 0.113404, 0.113321" \
          );
        }
        fall_power (POWER_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.0818653, 0.0819814, 0.0820422, 0.082121, 0.0821479, 0.0821721, 0.0821938", \
            "0.0814239, 0.0815393, 0.0816, 0.0816786, 0.0817056, 0.0817297, 0.0817515", \
            "0.0812666, 0.0813811, 0.0814416, 0.0815201, 0.081547, 0.0815712, 0.081593", \
            "0.0812304, 0.081344, 0.0814041, 0.0814826, 0.0815096, 0.0815339, 0.0815558", \
            "0.081709, 0.0818182, 0.081876, 0.0819526, 0.0819792, 0.0820034, 0.0820253", \
            "0.0837952, 0.0838981, 0.083952, 0.0840242, 0.08405, 0.0840735, 0.0840951", \
            "0.089614, 0.0897112, 0.0897603, 0.0898262, 0.08985, 0.089872, 0.0898924" \
          );
        }
      }
      internal_power () {
        related_pin : "ODT_EN";
        rise_power (POWER_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.0852303, 0.0853786, 0.0854367, 0.0854987, 0.085516, 0.0855259, 0.0855233", \
            "0.0843647, 0.0845157, 0.0845719, 0.0846308, 0.0846481, 0.0846609, 0.0846665", \
            "0.0840955, 0.084251, 0.0843079, 0.0843658, 0.0843829, 0.0843966, 0.0844063", \
            "0.0841339, 0.0842888, 0.0843463, 0.0844035, 0.0844201, 0.0844341, 0.0844464", \
            "0.0849649, 0.0851203, 0.0851812, 0.0852429, 0.0852605, 0.0852751, 0.0852879", \
            "0.0875667, 0.0877254, 0.0877918, 0.0878621, 0.0878828, 0.0878999, 0.0879145", \
            "0.0941496, 0.0943114, 0.0943835, 0.0944639, 0.0944884, 0.0945091, 0.094527" \
          );
        }
        fall_power (POWER_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.07092, 0.0712661, 0.0713994, 0.0715359, 0.0715754, 0.0716082, 0.071636", \
            "0.0696632, 0.0700192, 0.0701561, 0.0702961, 0.0703366, 0.0703703, 0.0703988", \
            "0.0690433, 0.0694043, 0.0695433, 0.0696854, 0.0697264, 0.0697605, 0.0697894", \
            "0.0682899, 0.0686593, 0.0688031, 0.0689505, 0.0689931, 0.0690285, 0.0690584", \
            "0.0681833, 0.0685513, 0.0686979, 0.0688498, 0.068894, 0.0689307, 0.0689618", \
            "0.069866, 0.0702413, 0.0703962, 0.0705605, 0.070609, 0.0706497, 0.0706841", \
            "0.0752949, 0.0757165, 0.0758956, 0.0760906, 0.0761494, 0.0761991, 0.0762417" \
          );
        }
      }
      internal_power () {
        related_pin : "BIT_CAL_P";
        rise_power (POWER_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.0458135, 0.0458664, 0.0458033, 0.0449923, 0.0441051, 0.0427282, 0.0407678", \
            "0.0455569, 0.045616, 0.0455859, 0.0450435, 0.0444052, 0.043375, 0.041858", \
            "0.0454769, 0.0455389, 0.0455289, 0.045168, 0.0447101, 0.0439422, 0.0427738", \
            "0.045496, 0.0455633, 0.0455755, 0.0454284, 0.0452026, 0.0447915, 0.0441225", \
            "0.0458132, 0.0458852, 0.0459109, 0.0459058, 0.0458607, 0.0457584, 0.0455647", \
            "0.0467353, 0.0468106, 0.0468432, 0.0468757, 0.046883, 0.0468852, 0.046879", \
            "0.0489946, 0.0490706, 0.0491072, 0.0491494, 0.0491625, 0.0491734, 0.0491829" \
          );
        }
        fall_power (POWER_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.0243656, 0.0247694, 0.0249259, 0.025086, 0.0251323, 0.0251708, 0.0252033", \
            "0.0241801, 0.0245835, 0.0247401, 0.0249005, 0.0249468, 0.0249853, 0.0250179", \
            "0.0241204, 0.024524, 0.024681, 0.0248421, 0.0248887, 0.0249274, 0.0249601", \
            "0.024122, 0.0245324, 0.0246951, 0.0248636, 0.0249126, 0.0249535, 0.024988", \
            "0.0243842, 0.0247961, 0.0249644, 0.0251418, 0.025194, 0.0252377, 0.0252748", \
            "0.0251938, 0.0256083, 0.0257859, 0.0259789, 0.0260368, 0.0260858, 0.0261276", \
            "0.0272753, 0.0276851, 0.0278723, 0.0280847, 0.0281503, 0.0282064, 0.0282549" \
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
            "0.759675, 0.784148, 0.800976, 0.828491, 0.839875, 0.851262, 0.862605", \
            "0.782666, 0.807244, 0.824087, 0.851578, 0.863019, 0.874393, 0.885701", \
            "0.804715, 0.82931, 0.846164, 0.873668, 0.88511, 0.896488, 0.907795", \
            "0.85024, 0.87485, 0.891729, 0.919287, 0.930708, 0.942111, 0.953446", \
            "0.943815, 0.968492, 0.985427, 1.01309, 1.02457, 1.03596, 1.04736", \
            "1.11909, 1.14389, 1.16092, 1.18872, 1.20028, 1.21175, 1.22319", \
            "1.41043, 1.44072, 1.46139, 1.49485, 1.50862, 1.52227, 1.53579" \
          );
        }
        rise_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.196883, 0.227214, 0.248201, 0.283473, 0.298319, 0.312968, 0.327622", \
            "0.196754, 0.227141, 0.248417, 0.283604, 0.298159, 0.312727, 0.327632", \
            "0.196781, 0.227166, 0.248432, 0.283622, 0.298183, 0.31273, 0.327638", \
            "0.196908, 0.227257, 0.248398, 0.283633, 0.298337, 0.312919, 0.327508", \
            "0.196766, 0.22702, 0.248232, 0.283415, 0.298083, 0.312992, 0.32778", \
            "0.19665, 0.226721, 0.248083, 0.283212, 0.298051, 0.312817, 0.327477", \
            "0.235017, 0.26878, 0.292104, 0.329896, 0.345452, 0.360922, 0.376333" \
          );
        }
        cell_fall (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.11525, 0.129567, 0.139465, 0.155714, 0.162489, 0.169249, 0.176004", \
            "0.14201, 0.156562, 0.16658, 0.183029, 0.189868, 0.196699, 0.203508", \
            "0.168561, 0.183173, 0.193265, 0.20982, 0.21671, 0.223581, 0.230436", \
            "0.21803, 0.234915, 0.246156, 0.263993, 0.27122, 0.278209, 0.285071", \
            "0.294248, 0.316482, 0.331089, 0.354012, 0.363217, 0.372229, 0.381067", \
            "0.40505, 0.436158, 0.456509, 0.488224, 0.500905, 0.51328, 0.525373", \
            "0.561831, 0.605715, 0.634514, 0.679473, 0.697472, 0.715046, 0.732229" \
          );
        }
        fall_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.122399, 0.140897, 0.153834, 0.175457, 0.184577, 0.193873, 0.203088", \
            "0.121808, 0.140504, 0.153534, 0.1752, 0.184403, 0.193622, 0.20293", \
            "0.125819, 0.143059, 0.15517, 0.176048, 0.184862, 0.19384, 0.202863", \
            "0.146591, 0.160994, 0.17206, 0.190527, 0.198461, 0.206754, 0.215047", \
            "0.197008, 0.212326, 0.223246, 0.24114, 0.248348, 0.255972, 0.263437", \
            "0.285426, 0.305526, 0.318062, 0.338816, 0.347485, 0.356171, 0.36495", \
            "0.431735, 0.457118, 0.473971, 0.503305, 0.515199, 0.527176, 0.538763" \
          );
        }
      }
      timing () {
        related_pin : "GLOBAL_EN";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "1.00793, 1.03096, 1.04689, 1.07307, 1.08399, 1.09488, 1.10576", \
            "1.03853, 1.06157, 1.0775, 1.10371, 1.11464, 1.12554, 1.13645", \
            "1.06922, 1.09222, 1.10815, 1.13439, 1.14531, 1.15622, 1.16713", \
            "1.13168, 1.15469, 1.17062, 1.19682, 1.20776, 1.21866, 1.22957", \
            "1.25519, 1.2782, 1.29411, 1.32025, 1.3312, 1.34209, 1.35297", \
            "1.46656, 1.48942, 1.50525, 1.53133, 1.54221, 1.55305, 1.56393", \
            "1.77466, 1.7974, 1.81314, 1.83906, 1.84988, 1.86066, 1.87149" \
          );
        }
        rise_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.1987, 0.228795, 0.25003, 0.284929, 0.299442, 0.314299, 0.329055", \
            "0.19865, 0.228718, 0.249989, 0.284855, 0.29949, 0.314316, 0.329047", \
            "0.198579, 0.228733, 0.249693, 0.284833, 0.299695, 0.314352, 0.328935", \
            "0.198653, 0.228719, 0.249989, 0.284855, 0.299491, 0.314316, 0.329047", \
            "0.198794, 0.228905, 0.250049, 0.284981, 0.299478, 0.314009, 0.328824", \
            "0.198474, 0.228616, 0.249846, 0.284731, 0.299677, 0.314383, 0.329002", \
            "0.197057, 0.226775, 0.247896, 0.282484, 0.296998, 0.311572, 0.326071" \
          );
        }
        cell_fall (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.420917, 0.462018, 0.490297, 0.536757, 0.555792, 0.572805, 0.586341", \
            "0.460492, 0.501998, 0.530654, 0.578292, 0.597753, 0.613988, 0.627258", \
            "0.494596, 0.536788, 0.565832, 0.614129, 0.633702, 0.649753, 0.662968", \
            "0.552706, 0.595984, 0.625653, 0.674803, 0.695144, 0.712786, 0.72697", \
            "0.636396, 0.680399, 0.710899, 0.760756, 0.781628, 0.802558, 0.823088", \
            "0.757064, 0.800156, 0.829935, 0.878989, 0.899496, 0.91988, 0.940207", \
            "0.915921, 0.958693, 0.988426, 1.03798, 1.05875, 1.07948, 1.10016" \
          );
        }
        fall_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.369588, 0.391564, 0.40561, 0.428651, 0.438573, 0.448591, 0.458825", \
            "0.367218, 0.388631, 0.402415, 0.424851, 0.434369, 0.443859, 0.453356", \
            "0.367338, 0.388388, 0.401928, 0.424048, 0.433343, 0.442692, 0.452004", \
            "0.371873, 0.392913, 0.406305, 0.428012, 0.437208, 0.446402, 0.455546", \
            "0.385903, 0.411371, 0.425651, 0.448131, 0.457439, 0.46674, 0.476255", \
            "0.387158, 0.438363, 0.458658, 0.483072, 0.492335, 0.501362, 0.510411", \
            "0.395844, 0.451656, 0.492385, 0.54365, 0.555695, 0.565773, 0.574991" \
          );
        }
      }
      timing () {
        related_pin : "ODT_EN";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.418935, 0.449648, 0.470688, 0.505355, 0.51954, 0.534084, 0.548336", \
            "0.440268, 0.471063, 0.492404, 0.527093, 0.541535, 0.55571, 0.570306", \
            "0.464842, 0.49566, 0.516965, 0.551718, 0.566289, 0.580573, 0.595112", \
            "0.516856, 0.547746, 0.569298, 0.604364, 0.618807, 0.633347, 0.647944", \
            "0.614751, 0.645828, 0.667347, 0.702564, 0.717004, 0.731841, 0.746382", \
            "0.765853, 0.797189, 0.818644, 0.853955, 0.86877, 0.883303, 0.897896", \
            "0.984907, 1.01675, 1.03907, 1.09411, 1.11026, 1.12448, 1.13787" \
          );
        }
        rise_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.321858, 0.353334, 0.376238, 0.416474, 0.433857, 0.451639, 0.469812", \
            "0.32368, 0.35531, 0.378061, 0.417725, 0.434936, 0.452498, 0.470452", \
            "0.324488, 0.356465, 0.379067, 0.41851, 0.435637, 0.453072, 0.470912", \
            "0.324497, 0.356129, 0.378793, 0.418275, 0.435397, 0.452918, 0.470827", \
            "0.324919, 0.355667, 0.37842, 0.418552, 0.436045, 0.453717, 0.471595", \
            "0.324393, 0.356064, 0.379736, 0.421948, 0.440269, 0.458802, 0.477478", \
            "0.34288, 0.375139, 0.398431, 0.439226, 0.45669, 0.474361, 0.492148" \
          );
        }
        cell_fall (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.286858, 0.309308, 0.32484, 0.350253, 0.360785, 0.371223, 0.381564", \
            "0.316933, 0.339578, 0.355188, 0.380775, 0.39139, 0.401937, 0.412413", \
            "0.349606, 0.372428, 0.388146, 0.41386, 0.424517, 0.435107, 0.445629", \
            "0.415842, 0.438826, 0.454603, 0.480313, 0.490947, 0.501505, 0.511994", \
            "0.520565, 0.543688, 0.559587, 0.585166, 0.595684, 0.606115, 0.616468", \
            "0.661272, 0.684039, 0.699498, 0.72456, 0.734921, 0.745211, 0.755448", \
            "0.838941, 0.862401, 0.878177, 0.903583, 0.914023, 0.924374, 0.934662" \
          );
        }
        fall_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.198243, 0.225781, 0.244812, 0.275785, 0.288652, 0.30154, 0.314371", \
            "0.198297, 0.22596, 0.244888, 0.276051, 0.288902, 0.301803, 0.314638", \
            "0.198159, 0.225815, 0.244772, 0.27568, 0.288551, 0.30139, 0.314272", \
            "0.197533, 0.22448, 0.243197, 0.274004, 0.28678, 0.299607, 0.312395", \
            "0.200165, 0.225768, 0.243689, 0.273367, 0.285884, 0.298474, 0.311014", \
            "0.207552, 0.231077, 0.247987, 0.276359, 0.288398, 0.30042, 0.312565", \
            "0.227301, 0.248805, 0.264259, 0.290989, 0.302106, 0.313663, 0.325321" \
          );
        }
      }
      timing () {
        related_pin : "BIT_CAL_N";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.374986, 0.404809, 0.425504, 0.459214, 0.473076, 0.487062, 0.5011", \
            "0.403561, 0.433409, 0.454098, 0.487822, 0.501716, 0.515657, 0.529733", \
            "0.433221, 0.463052, 0.483472, 0.517245, 0.531221, 0.545351, 0.559207", \
            "0.493556, 0.52334, 0.544042, 0.577809, 0.591673, 0.605775, 0.619809", \
            "0.600317, 0.630119, 0.650547, 0.684224, 0.698328, 0.712399, 0.726215", \
            "0.754244, 0.784199, 0.804771, 0.838494, 0.852561, 0.866629, 0.880461", \
            "0.969314, 0.999935, 1.0207, 1.05452, 1.06863, 1.08258, 1.09638" \
          );
        }
        rise_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.247502, 0.287229, 0.314843, 0.360274, 0.37952, 0.398842, 0.418253", \
            "0.247641, 0.287418, 0.314875, 0.360309, 0.379553, 0.398872, 0.418273", \
            "0.247091, 0.287142, 0.31487, 0.360246, 0.379468, 0.398775, 0.418212", \
            "0.247639, 0.287196, 0.315005, 0.360368, 0.379589, 0.3989, 0.418311", \
            "0.250571, 0.290099, 0.317239, 0.361922, 0.380913, 0.400028, 0.419289", \
            "0.261556, 0.299272, 0.324548, 0.368864, 0.387602, 0.406663, 0.425188", \
            "0.284987, 0.319072, 0.343287, 0.384046, 0.401608, 0.419527, 0.437483" \
          );
        }
        cell_fall (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.407714, 0.450152, 0.479574, 0.528123, 0.548421, 0.568652, 0.588872", \
            "0.441146, 0.483646, 0.513105, 0.561687, 0.582014, 0.60228, 0.622532", \
            "0.474301, 0.516776, 0.546283, 0.594945, 0.615273, 0.635543, 0.655831", \
            "0.533163, 0.575742, 0.605281, 0.653993, 0.674323, 0.694662, 0.714968", \
            "0.61968, 0.662252, 0.691771, 0.740481, 0.76081, 0.781161, 0.801461", \
            "0.73449, 0.777067, 0.806643, 0.85539, 0.87577, 0.89614, 0.91648", \
            "0.883942, 0.926448, 0.955914, 1.00449, 1.02479, 1.04509, 1.06537" \
          );
        }
        fall_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.383237, 0.438826, 0.477391, 0.541512, 0.568191, 0.594922, 0.621674", \
            "0.383443, 0.43884, 0.477728, 0.54183, 0.568588, 0.595292, 0.621977", \
            "0.383535, 0.439091, 0.477607, 0.541955, 0.568653, 0.595382, 0.622132", \
            "0.383864, 0.439295, 0.478096, 0.542462, 0.569214, 0.59579, 0.622425", \
            "0.385472, 0.440585, 0.479159, 0.543123, 0.569824, 0.596449, 0.623069", \
            "0.38961, 0.444088, 0.48234, 0.546003, 0.572525, 0.599028, 0.625563", \
            "0.398925, 0.45165, 0.489185, 0.551425, 0.577671, 0.603896, 0.630119" \
          );
        }
      }
      internal_power () {
        related_pin : "DATA_IN";
        rise_power (POWER_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.109081, 0.109386, 0.109561, 0.10979, 0.109861, 0.109915, 0.109949", \
            "0.108193, 0.108498, 0.108674, 0.108914, 0.108997, 0.10907, 0.109131", \
            "0.107596, 0.107902, 0.108079, 0.108324, 0.108411, 0.10849, 0.108561", \
            "0.106816, 0.107131, 0.107314, 0.107567, 0.107658, 0.107742, 0.107818", \
            "0.106003, 0.10634, 0.10654, 0.106819, 0.10692, 0.107013, 0.1071", \
            "0.105801, 0.106169, 0.106392, 0.10671, 0.106827, 0.106936, 0.107037", \
            "0.107724, 0.108092, 0.108323, 0.108664, 0.108793, 0.108915, 0.109029" \
          );
        }
        fall_power (POWER_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.0897358, 0.0902603, 0.0905885, 0.0910521, 0.0912156, 0.0913615, 0.0914903", \
            "0.0879975, 0.0885972, 0.0889717, 0.0895019, 0.0896901, 0.0898589, 0.0900093", \
            "0.087035, 0.0876473, 0.0880328, 0.0885827, 0.0887791, 0.088956, 0.0891144", \
            "0.0861688, 0.0867665, 0.0871482, 0.0876975, 0.0878948, 0.088073, 0.0882328", \
            "0.0861575, 0.0866815, 0.0870217, 0.087515, 0.087693, 0.0878542, 0.0879994", \
            "0.0891224, 0.0894779, 0.0897133, 0.090048, 0.0901644, 0.0902668, 0.0903562", \
            "0.0981841, 0.0982567, 0.0983085, 0.0983628, 0.0983714, 0.0983726, 0.0983676" \
          );
        }
      }
      internal_power () {
        related_pin : "GLOBAL_EN";
        rise_power (POWER_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.079886, 0.0798948, 0.0798703, 0.0797113, 0.0795836, 0.0794071, 0.0791728", \
            "0.0796279, 0.0796483, 0.0796532, 0.0796271, 0.0795952, 0.0795426, 0.0794649", \
            "0.0795381, 0.0795574, 0.0795662, 0.0795676, 0.0795604, 0.0795459, 0.0795222", \
            "0.0795215, 0.0795384, 0.0795467, 0.0795545, 0.0795555, 0.0795549, 0.0795526", \
            "0.0798212, 0.0798343, 0.0798397, 0.0798429, 0.0798425, 0.079841, 0.0798388", \
            "0.0809834, 0.0809778, 0.0809705, 0.0809542, 0.0809463, 0.0809377, 0.0809289", \
            "0.0836213, 0.0836196, 0.0836168, 0.08361, 0.0836067, 0.0836031, 0.0835994" \
          );
        }
        fall_power (POWER_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.127802, 0.127451, 0.126895, 0.124941, 0.12358, 0.121818, 0.119607", \
            "0.127675, 0.12753, 0.127347, 0.126712, 0.126238, 0.125589, 0.124727", \
            "0.127433, 0.127364, 0.127284, 0.127045, 0.126871, 0.126629, 0.126295", \
            "0.127092, 0.127111, 0.127098, 0.127047, 0.127015, 0.126974, 0.126921", \
            "0.127209, 0.127329, 0.127378, 0.127417, 0.127422, 0.127425, 0.127424", \
            "0.128864, 0.12907, 0.129179, 0.129307, 0.129345, 0.129376, 0.129401", \
            "0.134355, 0.134578, 0.134713, 0.134903, 0.134969, 0.135028, 0.13508" \
          );
        }
      }
      internal_power () {
        related_pin : "ODT_EN";
        rise_power (POWER_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.0704567, 0.0704332, 0.0703974, 0.0703071, 0.0702562, 0.0701949, 0.0701211", \
            "0.0692423, 0.0692402, 0.0692224, 0.0691697, 0.0691394, 0.0691034, 0.0690609", \
            "0.0686318, 0.0686383, 0.068631, 0.0686021, 0.0685846, 0.0685636, 0.0685389", \
            "0.0679136, 0.067945, 0.0679593, 0.0679714, 0.0679728, 0.067972, 0.0679694", \
            "0.0678264, 0.0678779, 0.0679087, 0.0679514, 0.0679666, 0.0679801, 0.0679923", \
            "0.0694594, 0.0695083, 0.0695403, 0.0695891, 0.0696081, 0.069626, 0.0696432", \
            "0.0749084, 0.0749407, 0.0910189, 0.0911785, 0.0912373, 0.0912916, 0.0913421" \
          );
        }
        fall_power (POWER_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.0862754, 0.0860533, 0.0858858, 0.0855109, 0.0852825, 0.0849878, 0.0846075", \
            "0.0854099, 0.08524, 0.0851202, 0.0848885, 0.0847618, 0.0846043, 0.0844041", \
            "0.0850626, 0.0849401, 0.0848544, 0.0847007, 0.0846241, 0.0845335, 0.0844221", \
            "0.0849151, 0.0848532, 0.0848074, 0.0847283, 0.084693, 0.0846553, 0.0846133", \
            "0.0855592, 0.0855431, 0.0855283, 0.0854993, 0.085486, 0.0854724, 0.0854587", \
            "0.0880437, 0.0880488, 0.0880504, 0.0880497, 0.0880481, 0.088046, 0.0880433", \
            "0.0945022, 0.0945062, 0.0945096, 0.0945152, 0.0945174, 0.0945194, 0.0945212" \
          );
        }
      }
      internal_power () {
        related_pin : "BIT_CAL_N";
        rise_power (POWER_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.0391947, 0.0393179, 0.039387, 0.0394748, 0.0395005, 0.0395178, 0.0395252", \
            "0.0387696, 0.0388949, 0.0389667, 0.0390633, 0.0390961, 0.039124, 0.0391466", \
            "0.0385237, 0.0386494, 0.038723, 0.0388251, 0.0388617, 0.0388946, 0.038924", \
            "0.0383302, 0.0384551, 0.0385304, 0.0386382, 0.0386781, 0.0387154, 0.0387504", \
            "0.0385875, 0.0387038, 0.0387759, 0.038882, 0.0389223, 0.0389602, 0.0389963", \
            "0.0399217, 0.0400188, 0.0400811, 0.0401753, 0.0402119, 0.0402468, 0.0402804", \
            "0.0436146, 0.0436835, 0.0437296, 0.0438023, 0.0438314, 0.0438595, 0.043887" \
          );
        }
        fall_power (POWER_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.0359973, 0.0359923, 0.0359796, 0.0359325, 0.0358981, 0.0358514, 0.0357886", \
            "0.0358492, 0.0358554, 0.0358538, 0.035838, 0.0358248, 0.0358063, 0.0357807", \
            "0.0357682, 0.035782, 0.0357874, 0.0357878, 0.0357844, 0.0357784, 0.0357693", \
            "0.0357625, 0.0357834, 0.0357948, 0.0358086, 0.0358128, 0.0358162, 0.035819", \
            "0.036012, 0.0360362, 0.0360506, 0.0360705, 0.0360776, 0.0360841, 0.03609", \
            "0.0368413, 0.0368628, 0.0368765, 0.0368968, 0.0369045, 0.0369118, 0.0369186", \
            "0.0389376, 0.038948, 0.0389555, 0.0389682, 0.0389734, 0.0389785, 0.0389836" \
          );
        }
      }
    }
    pin (DATA_IN) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0480301;
      rise_capacitance : 0.0480769;
      fall_capacitance : 0.0479833;
    }
    pin (GLOBAL_EN) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0154145;
      rise_capacitance : 0.015459;
      fall_capacitance : 0.01537;
    }
    pin (ODT_EN) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0130699;
      rise_capacitance : 0.0131197;
      fall_capacitance : 0.0130202;
    }
    pin (BIT_CAL_P) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00509249;
      rise_capacitance : 0.00506434;
      fall_capacitance : 0.00512065;
    }
    pin (BIT_CAL_N) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00556835;
      rise_capacitance : 0.00557824;
      fall_capacitance : 0.00555847;
    }
  }
}
