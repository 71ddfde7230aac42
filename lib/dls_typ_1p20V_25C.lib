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
            "0.464102, 0.621574, 0.673376, 0.754097, 0.788404, 0.822881, 0.857491", \
            "0.497456, 0.655162, 0.706979, 0.787733, 0.822041, 0.856528, 0.891146", \
            "0.530319, 0.688468, 0.740404, 0.821216, 0.855552, 0.890055, 0.924687", \
            "0.586153, 0.749816, 0.803063, 0.883904, 0.918248, 0.952785, 0.987441", \
            "0.663573, 0.836379, 0.905561, 0.98655, 1.02081, 1.05527, 1.08988", \
            "0.768438, 0.928377, 1.04438, 1.13034, 1.16431, 1.19863, 1.23313", \
            "0.900166, 1.05032, 1.16449, 1.31419, 1.34801, 1.38187, 1.41613" \
          );
        }
        rise_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.373443, 0.437295, 0.484681, 0.562093, 0.590967, 0.615099, 0.637992", \
            "0.373728, 0.437523, 0.484918, 0.562276, 0.591148, 0.615286, 0.638199", \
            "0.374261, 0.438012, 0.485335, 0.562565, 0.591529, 0.615729, 0.638675", \
            "0.380268, 0.443616, 0.490938, 0.569033, 0.599146, 0.625058, 0.647176", \
            "0.403481, 0.46593, 0.513291, 0.593336, 0.626242, 0.657782, 0.685977", \
            "0.434642, 0.505889, 0.5516, 0.631655, 0.665793, 0.699984, 0.733611", \
            "0.407633, 0.561068, 0.605811, 0.683893, 0.717398, 0.751288, 0.785748" \
          );
        }
        cell_fall (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.952929, 0.995356, 1.02176, 1.06262, 1.07905, 1.09521, 1.11116", \
            "0.983527, 1.02591, 1.05234, 1.0932, 1.10963, 1.12579, 1.14173", \
            "1.01425, 1.05663, 1.08306, 1.12392, 1.14035, 1.15651, 1.17245", \
            "1.07671, 1.11913, 1.14553, 1.1864, 1.20283, 1.21899, 1.23493", \
            "1.19859, 1.241, 1.26739, 1.30825, 1.32468, 1.34084, 1.35678", \
            "1.39323, 1.43562, 1.46201, 1.50287, 1.5193, 1.53546, 1.5514", \
            "1.66087, 1.70329, 1.72971, 1.77059, 1.78703, 1.8032, 1.81916" \
          );
        }
        fall_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.10863, 0.146739, 0.172872, 0.21611, 0.234325, 0.252505, 0.270874", \
            "0.108531, 0.146714, 0.172834, 0.216137, 0.234283, 0.252527, 0.270908", \
            "0.108531, 0.146715, 0.172834, 0.216137, 0.234283, 0.252527, 0.270909", \
            "0.108617, 0.146731, 0.172865, 0.216134, 0.234316, 0.252494, 0.270895", \
            "0.108639, 0.146759, 0.172894, 0.216132, 0.234337, 0.25251, 0.270891", \
            "0.108722, 0.146793, 0.172885, 0.21622, 0.234286, 0.252623, 0.270912", \
            "0.108759, 0.146998, 0.17315, 0.216377, 0.234636, 0.252859, 0.271124" \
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
            "0.125728, 0.199637, 0.252695, 0.341003, 0.377988, 0.414692, 0.451282", \
            "0.125781, 0.199557, 0.252627, 0.340774, 0.377784, 0.414424, 0.450969", \
            "0.125813, 0.199562, 0.252598, 0.340737, 0.377723, 0.414369, 0.450903", \
            "0.125628, 0.199672, 0.252569, 0.340988, 0.377766, 0.414679, 0.451295", \
            "0.125709, 0.199781, 0.252993, 0.341518, 0.378584, 0.415521, 0.452266", \
            "0.12565, 0.199568, 0.252963, 0.341887, 0.379304, 0.416328, 0.453435", \
            "0.125573, 0.198095, 0.251308, 0.340761, 0.378565, 0.416182, 0.45368" \
          );
        }
      }
      timing () {
        related_pin : "BIT_CAL_P";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.465871, 0.618013, 0.72281, 0.894772, 0.966435, 1.03789, 1.10923", \
            "0.498943, 0.651001, 0.755786, 0.927846, 0.999572, 1.07107, 1.14239", \
            "0.532108, 0.684221, 0.78902, 0.961141, 1.03289, 1.10439, 1.17573", \
            "0.590439, 0.742675, 0.84758, 1.01977, 1.09154, 1.16311, 1.23451", \
            "0.672524, 0.824904, 0.929795, 1.10211, 1.17396, 1.24558, 1.31705", \
            "0.779424, 0.931864, 1.03683, 1.20928, 1.28123, 1.35292, 1.42446", \
            "0.912175, 1.06451, 1.16952, 1.34218, 1.41418, 1.48597, 1.5576" \
          );
        }
        rise_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.398237, 0.601963, 0.743585, 0.978548, 1.07702, 1.17527, 1.27362", \
            "0.398443, 0.602134, 0.74389, 0.979198, 1.07737, 1.17557, 1.27349", \
            "0.398649, 0.602292, 0.744066, 0.979295, 1.07755, 1.17576, 1.27381", \
            "0.399033, 0.602728, 0.744429, 0.979526, 1.07786, 1.17608, 1.27424", \
            "0.399496, 0.60325, 0.744936, 0.979601, 1.07795, 1.17626, 1.27492", \
            "0.40046, 0.603989, 0.745799, 0.980551, 1.07865, 1.17698, 1.27569", \
            "0.401755, 0.605294, 0.746893, 0.982059, 1.08029, 1.17784, 1.27669" \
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
            "0.120539, 0.190046, 0.240403, 0.324986, 0.360779, 0.396656, 0.432668", \
            "0.120435, 0.190029, 0.240418, 0.325009, 0.360783, 0.39666, 0.432651", \
            "0.120785, 0.190035, 0.240385, 0.325013, 0.360778, 0.396672, 0.43265", \
            "0.120758, 0.190069, 0.240384, 0.325034, 0.360771, 0.396681, 0.432681", \
            "0.120441, 0.190299, 0.240502, 0.325089, 0.360886, 0.396764, 0.432797", \
            "0.121404, 0.190758, 0.240764, 0.325275, 0.360946, 0.39676, 0.432827", \
            "0.123871, 0.19218, 0.241849, 0.325935, 0.361438, 0.397225, 0.433034" \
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
            "0.0959899, 0.0955689, 0.0952666, 0.0948958, 0.0947712, 0.0946489, 0.0945136", \
            "0.0956452, 0.0952306, 0.0949322, 0.0945668, 0.0944477, 0.0943372, 0.0942252", \
            "0.095478, 0.0950717, 0.0947797, 0.094424, 0.0943098, 0.0942073, 0.0941096", \
            "0.0953112, 0.0949554, 0.0946797, 0.0943419, 0.0942347, 0.0941412, 0.0940579", \
            "0.0955413, 0.0953447, 0.0950941, 0.0947645, 0.094659, 0.094568, 0.0944891", \
            "0.0970224, 0.0970794, 0.096898, 0.096587, 0.0964816, 0.0963895, 0.0963088", \
            "0.101042, 0.101398, 0.101352, 0.10111, 0.101007, 0.100914, 0.10083" \
          );
        }
        fall_power (POWER_7x7_ag_pdslice_2_GATE_P) {
          values ( \
            "0.0755696, 0.0756832, 0.075743, 0.0758206, 0.0758473, 0.0758712, 0.0758929", \
            "0.0752811, 0.075394, 0.0754537, 0.0755313, 0.075558, 0.0755819, 0.0756036", \
            "0.0751842, 0.0752966, 0.0753561, 0.0754337, 0.0754605, 0.0754845, 0.0755061", \
            "0.0751665, 0.0752778, 0.0753369, 0.0754143, 0.075441, 0.0754651, 0.0754869", \
            "0.0755078, 0.0756151, 0.075672, 0.0757476, 0.075774, 0.075798, 0.0758198", \
            "0.0770069, 0.0771081, 0.0771611, 0.0772325, 0.0772579, 0.0772812, 0.0773026", \
            "0.0811211, 0.081217, 0.0812654, 0.0813305, 0.0813541, 0.0813759, 0.0813961" \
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
            "0.0457971, 0.0458516, 0.0457898, 0.0449814, 0.0440955, 0.0427199, 0.0407609", \
            "0.0455419, 0.0456023, 0.0455735, 0.0450333, 0.0443961, 0.0433672, 0.0418514", \
            "0.0454633, 0.0455264, 0.0455173, 0.0451582, 0.0447013, 0.0439346, 0.0427674", \
            "0.0454803, 0.0455482, 0.0455608, 0.0454151, 0.0451901, 0.04478, 0.044112", \
            "0.0457925, 0.0458648, 0.0458908, 0.0458861, 0.0458412, 0.0457392, 0.0455458", \
            "0.0467285, 0.046804, 0.0468367, 0.0468693, 0.0468768, 0.046879, 0.0468728", \
            "0.0489946, 0.0490707, 0.0491074, 0.0491498, 0.0491629, 0.0491738, 0.0491833" \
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
            "0.115114, 0.129429, 0.139312, 0.155561, 0.162331, 0.16909, 0.175841", \
            "0.141897, 0.156444, 0.16646, 0.182901, 0.189738, 0.196565, 0.203373", \
            "0.168465, 0.183062, 0.193158, 0.209704, 0.216593, 0.22346, 0.230316", \
            "0.218033, 0.234909, 0.246148, 0.263975, 0.271201, 0.278185, 0.285035", \
            "0.294285, 0.31649, 0.331105, 0.354015, 0.363219, 0.372229, 0.381066", \
            "0.405123, 0.436197, 0.456558, 0.488268, 0.500946, 0.51332, 0.525409", \
            "0.56209, 0.605948, 0.634736, 0.67968, 0.697676, 0.715247, 0.732427" \
          );
        }
        fall_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.12238, 0.140869, 0.153812, 0.175443, 0.184573, 0.193865, 0.203085", \
            "0.121786, 0.140486, 0.153529, 0.175269, 0.184441, 0.193763, 0.203025", \
            "0.12575, 0.143064, 0.155309, 0.17601, 0.184913, 0.193978, 0.202988", \
            "0.146527, 0.161385, 0.171877, 0.190689, 0.198631, 0.20669, 0.215065", \
            "0.197472, 0.212591, 0.223366, 0.241407, 0.248676, 0.256071, 0.2636", \
            "0.286188, 0.306181, 0.318664, 0.338992, 0.347804, 0.35633, 0.365194", \
            "0.431059, 0.456761, 0.474265, 0.503145, 0.515532, 0.527383, 0.539151" \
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
            "0.198776, 0.228916, 0.25003, 0.285016, 0.299661, 0.314299, 0.329055", \
            "0.198778, 0.228916, 0.249989, 0.285029, 0.299646, 0.314316, 0.329047", \
            "0.198774, 0.228913, 0.249793, 0.285, 0.299695, 0.314352, 0.328935", \
            "0.198669, 0.228787, 0.25, 0.284953, 0.299491, 0.314316, 0.329047", \
            "0.198794, 0.228926, 0.250049, 0.285037, 0.299651, 0.314155, 0.328824", \
            "0.198504, 0.22867, 0.249846, 0.284782, 0.299682, 0.314383, 0.329002", \
            "0.197105, 0.226974, 0.247896, 0.282484, 0.296998, 0.311572, 0.326071" \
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
            "0.388261, 0.415545, 0.430831, 0.454578, 0.464655, 0.474923, 0.48537", \
            "0.386345, 0.412394, 0.427283, 0.450326, 0.459941, 0.469594, 0.479242", \
            "0.385955, 0.411496, 0.426147, 0.448906, 0.45839, 0.46788, 0.477326", \
            "0.388764, 0.414834, 0.429479, 0.451946, 0.461213, 0.470614, 0.479948", \
            "0.393465, 0.430725, 0.447229, 0.470816, 0.480234, 0.489785, 0.499331", \
            "0.387158, 0.442851, 0.477389, 0.508862, 0.518973, 0.528436, 0.537688", \
            "0.396146, 0.451656, 0.492385, 0.556404, 0.579447, 0.59507, 0.60696" \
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
            "0.234089, 0.254944, 0.270164, 0.296148, 0.307149, 0.31807, 0.329638" \
          );
        }
      }
      timing () {
        related_pin : "BIT_CAL_N";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.373282, 0.402969, 0.423411, 0.457029, 0.47081, 0.484976, 0.498853", \
            "0.401968, 0.431645, 0.45216, 0.485785, 0.499547, 0.5137, 0.527623", \
            "0.431837, 0.461504, 0.481956, 0.515583, 0.52936, 0.543544, 0.557437", \
            "0.492556, 0.522167, 0.542735, 0.576326, 0.590237, 0.604063, 0.618179", \
            "0.600782, 0.630289, 0.650748, 0.68425, 0.698091, 0.712209, 0.726053", \
            "0.757122, 0.786769, 0.8073, 0.840791, 0.854699, 0.868755, 0.882569", \
            "0.975613, 1.0062, 1.02692, 1.06053, 1.07454, 1.08833, 1.10227" \
          );
        }
        rise_transition (TIMING_DELAY_7x7_ag_pdslice_2_GATE_N) {
          values ( \
            "0.247175, 0.28673, 0.314931, 0.360256, 0.379454, 0.398753, 0.418173", \
            "0.247453, 0.286781, 0.31496, 0.360277, 0.379475, 0.398776, 0.418191", \
            "0.247292, 0.286727, 0.314979, 0.360286, 0.379479, 0.398775, 0.418192", \
            "0.248508, 0.288094, 0.315217, 0.360529, 0.37973, 0.398987, 0.418344", \
            "0.250632, 0.289761, 0.317221, 0.361903, 0.380893, 0.399999, 0.419272", \
            "0.263076, 0.300368, 0.326063, 0.369902, 0.388406, 0.407269, 0.426011", \
            "0.288018, 0.320953, 0.346317, 0.386228, 0.403681, 0.421517, 0.439408" \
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
            "0.0804593, 0.0810699, 0.0814595, 0.082026, 0.0822328, 0.0824219, 0.0825941", \
            "0.0791071, 0.0797872, 0.0802189, 0.0808445, 0.0810725, 0.0812811, 0.0814712", \
            "0.0783685, 0.0790613, 0.0795035, 0.0801468, 0.0803821, 0.0805976, 0.0807943", \
            "0.0776924, 0.0783799, 0.078823, 0.079472, 0.0797101, 0.0799285, 0.080128", \
            "0.07757, 0.078211, 0.0786294, 0.0792468, 0.0794748, 0.079685, 0.0798783", \
            "0.0799566, 0.0804574, 0.0807898, 0.0812779, 0.0814558, 0.0816185, 0.0817669", \
            "0.0883325, 0.0885879, 0.0887602, 0.0890009, 0.0890826, 0.0891541, 0.0892166" \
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
            "0.0319976, 0.0321117, 0.0321771, 0.0322618, 0.0322871, 0.0323043, 0.0323121", \
            "0.0317178, 0.0318325, 0.0318994, 0.0319909, 0.0320225, 0.0320494, 0.0320713", \
            "0.0315337, 0.0316455, 0.0317121, 0.0318059, 0.0318399, 0.0318707, 0.0318984", \
            "0.0313249, 0.0314313, 0.0314966, 0.0315915, 0.0316271, 0.0316605, 0.0316921", \
            "0.0313408, 0.0314335, 0.0314923, 0.0315806, 0.0316147, 0.031647, 0.031678", \
            "0.0319411, 0.0320094, 0.0320548, 0.0321257, 0.0321539, 0.032181, 0.0322074", \
            "0.0337802, 0.0338161, 0.0338426, 0.0338871, 0.0339058, 0.0339243, 0.0339428" \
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
      capacitance : 0.0147777;
      rise_capacitance : 0.0148194;
      fall_capacitance : 0.0147361;
    }
    pin (ODT_EN) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0130701;
      rise_capacitance : 0.0131197;
      fall_capacitance : 0.0130204;
    }
    pin (BIT_CAL_P) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00509244;
      rise_capacitance : 0.00506429;
      fall_capacitance : 0.0051206;
    }
    pin (BIT_CAL_N) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00484359;
      rise_capacitance : 0.00481646;
      fall_capacitance : 0.00487073;
    }
  }
}
