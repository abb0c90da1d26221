/* Written by Crell from its own ngspice runs; header from the kit's Liberty. */
library ("crell_oai21_t2__tt_125C_1v80") {
  technology ( \
    "cmos" \
  );
  delay_model : "table_lookup";
  bus_naming_style : "%s[%d]";
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1nW";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit ( \
    1.0, \
    "pf" \
  );
  default_cell_leakage_power : 0.0;
  default_fanout_load : 1.0;
  default_inout_pin_cap : 0.0;
  default_input_pin_cap : 0.0;
  default_max_transition : 1.5;
  default_output_pin_cap : 0.0;
  default_leakage_power_density : 0.0;
  voltage_map ( \
    "VSS", \
    0.0 \
  );
  voltage_map ( \
    "KAPWR", \
    1.8 \
  );
  voltage_map ( \
    "LOWLVPWR", \
    1.8 \
  );
  voltage_map ( \
    "VGND", \
    0.0 \
  );
  voltage_map ( \
    "VNB", \
    0.0 \
  );
  voltage_map ( \
    "VPB", \
    1.8 \
  );
  voltage_map ( \
    "VPWR", \
    1.8 \
  );
  voltage_map ( \
    "VPWRIN", \
    1.8 \
  );
  input_threshold_pct_fall : 50.0;
  input_threshold_pct_rise : 50.0;
  nom_process : 1.0;
  nom_temperature : 125.0;
  nom_voltage : 1.8;
  output_threshold_pct_fall : 50.0;
  output_threshold_pct_rise : 50.0;
  slew_derate_from_library : 1.0;
  slew_lower_threshold_pct_fall : 20.0;
  slew_lower_threshold_pct_rise : 20.0;
  slew_upper_threshold_pct_fall : 80.0;
  slew_upper_threshold_pct_rise : 80.0;
  default_operating_conditions : "tt_125C_1v80";
  operating_conditions ("tt_125C_1v80") {
    process : 1.0;
    voltage : 1.8;
    temperature : 125.0;
    tree_type : "balanced_tree";
  }
  lu_table_template ("crell_delay_template") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
    );
    index_2 ( \
      "0.0005, 0.001129, 0.002551, 0.005762, 0.01302, 0.0294, 0.06641, 0.15" \
    );
  }
  cell ("crell_oai21_t2") {
    area : 3.6135;
    cell_leakage_power : 30.1079;
    leakage_power () {
      value : 0.0425139;
      when : "!A&!B&!C";
    }
    leakage_power () {
      value : 0.0616997;
      when : "!A&!B&C";
    }
    leakage_power () {
      value : 0.0616997;
      when : "!A&B&!C";
    }
    leakage_power () {
      value : 0.0616997;
      when : "!A&B&C";
    }
    leakage_power () {
      value : 0.136646;
      when : "A&!B&!C";
    }
    leakage_power () {
      value : 81.8533;
      when : "A&!B&C";
    }
    leakage_power () {
      value : 103.316;
      when : "A&B&!C";
    }
    leakage_power () {
      value : 55.3302;
      when : "A&B&C";
    }
    pg_pin ("VGND") {
      pg_type : primary_ground;
      related_bias_pin : "VNB";
      voltage_name : "VGND";
    }
    pg_pin ("VNB") {
      pg_type : pwell;
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : nwell;
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : primary_power;
      related_bias_pin : "VPB";
      voltage_name : "VPWR";
    }
    pin ("A") {
      direction : input;
      capacitance : 0.00220952;
      rise_capacitance : 0.0022095;
      fall_capacitance : 0.00220953;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : input;
      capacitance : 0.00216591;
      rise_capacitance : 0.00218623;
      fall_capacitance : 0.00214559;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("C") {
      direction : input;
      capacitance : 0.00215775;
      rise_capacitance : 0.00216918;
      fall_capacitance : 0.00214632;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "!(A&(B|C))";
      max_capacitance : 0.0886163;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("crell_delay_template") {
          index_1 ( \
            "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.001129, 0.002551, 0.005762, 0.01302, 0.0294, 0.06641, 0.15" \
          );
          values ( \
            "0.0194487, 0.0229631, 0.0306104, 0.0472572, 0.0841389, 0.166737, 0.3527, 0.771353", \
            "0.0217272, 0.0251893, 0.0328242, 0.0495371, 0.0865145, 0.16919, 0.355199, 0.773873", \
            "0.0260738, 0.0294072, 0.0369193, 0.0536075, 0.0906439, 0.17338, 0.359461, 0.778156", \
            "0.031351, 0.0358796, 0.0445171, 0.0609768, 0.0979664, 0.180735, 0.366859, 0.785593", \
            "0.0369995, 0.0428956, 0.0542276, 0.0742466, 0.111059, 0.193716, 0.379814, 0.798552", \
            "0.0429916, 0.0503994, 0.0649659, 0.0912158, 0.134683, 0.216809, 0.402632, 0.821242", \
            "0.0492719, 0.0583677, 0.0764955, 0.110056, 0.167135, 0.258049, 0.443027, 0.861128", \
            "0.0551998, 0.0663171, 0.0885871, 0.130349, 0.203595, 0.322429, 0.514848, 0.931555", \
            "0.059354, 0.0726678, 0.0999613, 0.151456, 0.243008, 0.396726, 0.63834, 1.05635", \
            "0.059238, 0.0747411, 0.107417, 0.170736, 0.284159, 0.477575, 0.792794, 1.27784" \
          );
        }
        rise_transition ("crell_delay_template") {
          index_1 ( \
            "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.001129, 0.002551, 0.005762, 0.01302, 0.0294, 0.06641, 0.15" \
          );
          values ( \
            "0.0306135, 0.0358531, 0.0473771, 0.0725352, 0.127921, 0.252113, 0.532793, 1.16681", \
            "0.0306492, 0.035851, 0.0473782, 0.0725322, 0.127898, 0.252131, 0.532805, 1.16658", \
            "0.0332548, 0.0375324, 0.0478225, 0.0725371, 0.127922, 0.252163, 0.532795, 1.1662", \
            "0.0401299, 0.0435455, 0.0521627, 0.0738937, 0.127884, 0.252047, 0.532804, 1.16678", \
            "0.0544217, 0.057308, 0.0635027, 0.081745, 0.129897, 0.252115, 0.532795, 1.16654", \
            "0.0723313, 0.0762163, 0.0846808, 0.101258, 0.142351, 0.253745, 0.532807, 1.16605", \
            "0.0972733, 0.102076, 0.112786, 0.134609, 0.174551, 0.271213, 0.533073, 1.16671", \
            "0.133596, 0.139184, 0.152092, 0.179642, 0.231512, 0.322526, 0.553474, 1.16674", \
            "0.188195, 0.194632, 0.209746, 0.243011, 0.30906, 0.423797, 0.630851, 1.18324", \
            "0.271398, 0.279039, 0.297027, 0.33689, 0.417767, 0.56529, 0.806958, 1.2903" \
          );
        }
        cell_fall ("crell_delay_template") {
          index_1 ( \
            "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.001129, 0.002551, 0.005762, 0.01302, 0.0294, 0.06641, 0.15" \
          );
          values ( \
            "0.0363616, 0.0410066, 0.0510434, 0.0726366, 0.119793, 0.22452, 0.459832, 0.990434", \
            "0.038388, 0.0430478, 0.0531203, 0.0747898, 0.122044, 0.226843, 0.462185, 0.992834", \
            "0.0422455, 0.0468989, 0.0569838, 0.0787119, 0.126069, 0.230972, 0.46639, 0.997131", \
            "0.0495719, 0.0541009, 0.0641057, 0.0858217, 0.133245, 0.238255, 0.473762, 1.00449", \
            "0.0622051, 0.0672546, 0.0774908, 0.0987547, 0.146087, 0.251123, 0.486694, 1.01752", \
            "0.0778116, 0.0841483, 0.0971091, 0.121942, 0.16919, 0.273945, 0.509451, 1.04026", \
            "0.0976359, 0.105494, 0.121648, 0.152955, 0.209727, 0.314706, 0.549604, 1.08009", \
            "0.123437, 0.133166, 0.153234, 0.192264, 0.263797, 0.38719, 0.620954, 1.15038", \
            "0.157442, 0.169527, 0.19451, 0.243177, 0.332512, 0.488159, 0.748214, 1.27476", \
            "0.203154, 0.218199, 0.249275, 0.310044, 0.421595, 0.616201, 0.944659, 1.49563" \
          );
        }
        fall_transition ("crell_delay_template") {
          index_1 ( \
            "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.001129, 0.002551, 0.005762, 0.01302, 0.0294, 0.06641, 0.15" \
          );
          values ( \
            "0.0338268, 0.0393338, 0.051761, 0.0797375, 0.142942, 0.285501, 0.60718, 1.33387", \
            "0.0337571, 0.0393071, 0.0517728, 0.0797478, 0.142933, 0.285496, 0.607452, 1.33403", \
            "0.0332894, 0.039036, 0.0516941, 0.0797364, 0.142928, 0.285496, 0.607441, 1.33429", \
            "0.0342161, 0.0394385, 0.0514926, 0.0796416, 0.142945, 0.285439, 0.607356, 1.33406", \
            "0.0407866, 0.0452807, 0.0558284, 0.0811424, 0.142815, 0.285497, 0.60744, 1.3341", \
            "0.051688, 0.0574453, 0.0691761, 0.0916889, 0.146852, 0.285473, 0.607346, 1.33424", \
            "0.0687741, 0.075577, 0.0893836, 0.116007, 0.166576, 0.291289, 0.607273, 1.33408", \
            "0.0960362, 0.104376, 0.120884, 0.152304, 0.210584, 0.323195, 0.612347, 1.33409", \
            "0.138956, 0.149501, 0.170136, 0.20824, 0.276904, 0.401399, 0.658066, 1.33584", \
            "0.206751, 0.220301, 0.246789, 0.294823, 0.378321, 0.524703, 0.7883, 1.39034" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("crell_delay_template") {
          index_1 ( \
            "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.001129, 0.002551, 0.005762, 0.01302, 0.0294, 0.06641, 0.15" \
          );
          values ( \
            "0.0522271, 0.0591859, 0.0745252, 0.108315, 0.183428, 0.35164, 0.730699, 1.58619", \
            "0.0533199, 0.0603336, 0.0757676, 0.109674, 0.184895, 0.353186, 0.73228, 1.58771", \
            "0.0559156, 0.0629459, 0.0784332, 0.112449, 0.187811, 0.35622, 0.735359, 1.59085", \
            "0.0615813, 0.0685364, 0.0839293, 0.117892, 0.193296, 0.36177, 0.741028, 1.59649", \
            "0.0729366, 0.0798504, 0.0948507, 0.128431, 0.203526, 0.371896, 0.751063, 1.60669", \
            "0.0879445, 0.0965157, 0.114131, 0.148507, 0.222665, 0.390296, 0.769117, 1.62446", \
            "0.10593, 0.116377, 0.138009, 0.18028, 0.258345, 0.424059, 0.801502, 1.6561", \
            "0.128362, 0.140787, 0.166748, 0.218356, 0.314581, 0.486384, 0.860304, 1.71255", \
            "0.157805, 0.172556, 0.203308, 0.264761, 0.381934, 0.591148, 0.968076, 1.81433", \
            "0.197083, 0.21489, 0.251762, 0.324766, 0.464052, 0.719733, 1.16149, 1.9996" \
          );
        }
        rise_transition ("crell_delay_template") {
          index_1 ( \
            "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.001129, 0.002551, 0.005762, 0.01302, 0.0294, 0.06641, 0.15" \
          );
          values ( \
            "0.0581628, 0.0677194, 0.0892203, 0.137888, 0.247973, 0.495847, 1.05532, 2.31928", \
            "0.0581456, 0.067707, 0.0892449, 0.137967, 0.247901, 0.495662, 1.0556, 2.31857", \
            "0.0580369, 0.0676367, 0.0892496, 0.137979, 0.247881, 0.495974, 1.05533, 2.3181", \
            "0.0584757, 0.0676218, 0.0889821, 0.137937, 0.247921, 0.49597, 1.05598, 2.31833", \
            "0.0648474, 0.0730051, 0.0922848, 0.138226, 0.247829, 0.496022, 1.05545, 2.31983", \
            "0.0792773, 0.0883069, 0.105681, 0.147154, 0.24905, 0.495712, 1.0559, 2.3191", \
            "0.0953323, 0.106721, 0.129822, 0.172666, 0.265102, 0.496745, 1.05566, 2.31961", \
            "0.118572, 0.132216, 0.160017, 0.2134, 0.309614, 0.520482, 1.05607, 2.31996", \
            "0.153462, 0.169543, 0.202478, 0.266326, 0.384423, 0.594059, 1.08277, 2.32008", \
            "0.207333, 0.226636, 0.265432, 0.340595, 0.482162, 0.733659, 1.19635, 2.33936" \
          );
        }
        cell_fall ("crell_delay_template") {
          index_1 ( \
            "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.001129, 0.002551, 0.005762, 0.01302, 0.0294, 0.06641, 0.15" \
          );
          values ( \
            "0.0339657, 0.038249, 0.0476493, 0.0683895, 0.11471, 0.21879, 0.453698, 0.984142", \
            "0.0362819, 0.0406453, 0.0501837, 0.0710782, 0.117534, 0.221698, 0.456665, 0.987079", \
            "0.039963, 0.0443911, 0.0540691, 0.0751756, 0.121812, 0.226115, 0.461135, 0.991644", \
            "0.0457717, 0.05031, 0.0600779, 0.0813539, 0.128218, 0.232709, 0.467831, 0.998347", \
            "0.0531383, 0.0585178, 0.0695666, 0.0915521, 0.138621, 0.243327, 0.478624, 1.00927", \
            "0.0620904, 0.0687594, 0.0820382, 0.107516, 0.156562, 0.2615, 0.497005, 1.02775", \
            "0.0717711, 0.0804987, 0.0975435, 0.128819, 0.185431, 0.293247, 0.528967, 1.05982", \
            "0.0806839, 0.0923359, 0.11487, 0.155361, 0.224775, 0.346804, 0.584919, 1.11587", \
            "0.0874398, 0.102775, 0.132421, 0.185499, 0.274773, 0.42211, 0.6826, 1.21403", \
            "0.0911721, 0.110674, 0.148669, 0.217322, 0.333249, 0.520475, 0.828139, 1.38601" \
          );
        }
        fall_transition ("crell_delay_template") {
          index_1 ( \
            "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.001129, 0.002551, 0.005762, 0.01302, 0.0294, 0.06641, 0.15" \
          );
          values ( \
            "0.0201212, 0.0256005, 0.0379807, 0.0658884, 0.129033, 0.271337, 0.592885, 1.31938", \
            "0.0201281, 0.0256019, 0.0379822, 0.065921, 0.128983, 0.271338, 0.593011, 1.31911", \
            "0.0201999, 0.0256423, 0.0379928, 0.065903, 0.128996, 0.271378, 0.592908, 1.31925", \
            "0.0215141, 0.0265498, 0.0383292, 0.0659134, 0.129026, 0.271359, 0.59289, 1.31905", \
            "0.0264584, 0.0313118, 0.041853, 0.0675504, 0.129035, 0.271357, 0.592914, 1.3193", \
            "0.0351817, 0.0402134, 0.0512746, 0.0751465, 0.132365, 0.271385, 0.592981, 1.31919", \
            "0.0506047, 0.0561542, 0.0679129, 0.0925827, 0.145822, 0.276093, 0.592854, 1.31919", \
            "0.0765212, 0.0828943, 0.0961802, 0.122929, 0.177619, 0.297325, 0.597722, 1.31922", \
            "0.118778, 0.126179, 0.141714, 0.172558, 0.232069, 0.352851, 0.627899, 1.32204", \
            "0.183491, 0.192776, 0.212197, 0.250155, 0.319922, 0.45009, 0.717807, 1.35952" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("crell_delay_template") {
          index_1 ( \
            "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.001129, 0.002551, 0.005762, 0.01302, 0.0294, 0.06641, 0.15" \
          );
          values ( \
            "0.0661209, 0.0730276, 0.0882952, 0.122011, 0.197072, 0.365276, 0.744307, 1.59986", \
            "0.0681177, 0.0750635, 0.0903887, 0.124173, 0.199288, 0.36752, 0.74662, 1.60216", \
            "0.0714083, 0.0783951, 0.0937908, 0.127676, 0.202901, 0.371213, 0.750316, 1.60586", \
            "0.0764745, 0.0834784, 0.0989318, 0.132921, 0.208278, 0.376709, 0.755905, 1.61152", \
            "0.0847022, 0.0917042, 0.107131, 0.141168, 0.216654, 0.385256, 0.764554, 1.62026", \
            "0.094355, 0.10264, 0.120109, 0.155444, 0.230891, 0.39957, 0.778958, 1.63463", \
            "0.106214, 0.115795, 0.135967, 0.176739, 0.256608, 0.424888, 0.804174, 1.65982", \
            "0.123024, 0.134073, 0.157301, 0.204231, 0.295737, 0.471096, 0.849207, 1.70411", \
            "0.146138, 0.159204, 0.1865, 0.241031, 0.346499, 0.546071, 0.930784, 1.7833", \
            "0.17527, 0.191152, 0.22418, 0.289354, 0.412878, 0.643327, 1.07272, 1.92563" \
          );
        }
        rise_transition ("crell_delay_template") {
          index_1 ( \
            "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.001129, 0.002551, 0.005762, 0.01302, 0.0294, 0.06641, 0.15" \
          );
          values ( \
            "0.0582109, 0.0677115, 0.0892626, 0.137926, 0.247879, 0.495789, 1.05534, 2.31976", \
            "0.0582199, 0.0676986, 0.0892865, 0.137983, 0.247898, 0.495728, 1.05569, 2.31891", \
            "0.0582239, 0.0677037, 0.0892667, 0.137937, 0.247956, 0.495701, 1.05528, 2.31893", \
            "0.0583399, 0.0677911, 0.089316, 0.137972, 0.247912, 0.495706, 1.05602, 2.31995", \
            "0.0623424, 0.0710554, 0.091227, 0.138205, 0.247885, 0.495911, 1.05542, 2.31995", \
            "0.0745319, 0.082526, 0.100677, 0.144452, 0.249205, 0.495787, 1.05539, 2.31841", \
            "0.0931226, 0.102051, 0.121697, 0.163199, 0.260415, 0.497303, 1.05583, 2.31948", \
            "0.119042, 0.129275, 0.151249, 0.197582, 0.292709, 0.514276, 1.05627, 2.31938", \
            "0.155745, 0.167482, 0.192514, 0.244946, 0.351362, 0.565742, 1.07726, 2.31956", \
            "0.2104, 0.224103, 0.253223, 0.312969, 0.4332, 0.669734, 1.15474, 2.33755" \
          );
        }
        cell_fall ("crell_delay_template") {
          index_1 ( \
            "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.001129, 0.002551, 0.005762, 0.01302, 0.0294, 0.06641, 0.15" \
          );
          values ( \
            "0.0453106, 0.0498225, 0.0596475, 0.0809904, 0.127934, 0.232525, 0.467764, 0.998402", \
            "0.0476615, 0.0521873, 0.0620365, 0.0834034, 0.130372, 0.234974, 0.470224, 1.00083", \
            "0.0515399, 0.0560916, 0.0659862, 0.087412, 0.134431, 0.239073, 0.474343, 1.00496", \
            "0.0577037, 0.0622666, 0.0722017, 0.0937112, 0.140825, 0.245536, 0.480839, 1.01147", \
            "0.0674511, 0.0723219, 0.0825801, 0.104143, 0.151354, 0.256165, 0.491548, 1.02226", \
            "0.0804249, 0.0860609, 0.0978144, 0.121576, 0.169545, 0.274472, 0.509939, 1.04064", \
            "0.0965747, 0.103594, 0.117971, 0.14604, 0.199877, 0.30648, 0.542015, 1.07281", \
            "0.115136, 0.124207, 0.142683, 0.178051, 0.242489, 0.361084, 0.59824, 1.12898", \
            "0.136179, 0.147821, 0.171626, 0.217141, 0.298564, 0.439562, 0.69639, 1.22738", \
            "0.161317, 0.175895, 0.205894, 0.2638, 0.367944, 0.544649, 0.844911, 1.3998" \
          );
        }
        fall_transition ("crell_delay_template") {
          index_1 ( \
            "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.001129, 0.002551, 0.005762, 0.01302, 0.0294, 0.06641, 0.15" \
          );
          values ( \
            "0.0337858, 0.0393124, 0.0517702, 0.0797609, 0.142927, 0.285495, 0.607194, 1.33424", \
            "0.0337627, 0.0393021, 0.0517691, 0.0797329, 0.142891, 0.285496, 0.607225, 1.33419", \
            "0.0337265, 0.0392702, 0.0517531, 0.0797525, 0.142928, 0.285498, 0.607294, 1.33385", \
            "0.0340269, 0.0394512, 0.0517508, 0.0797141, 0.142934, 0.285498, 0.607196, 1.33423", \
            "0.0373566, 0.0423108, 0.0538697, 0.0806398, 0.142927, 0.285489, 0.607263, 1.33429", \
            "0.0459437, 0.0509715, 0.0620605, 0.0865133, 0.145466, 0.285486, 0.607197, 1.33424", \
            "0.0613734, 0.0667456, 0.0783609, 0.103172, 0.157284, 0.289608, 0.607479, 1.33423", \
            "0.0875029, 0.0936314, 0.106512, 0.133016, 0.188083, 0.309302, 0.611636, 1.33414", \
            "0.129856, 0.137166, 0.152345, 0.182521, 0.241786, 0.363192, 0.640215, 1.33662", \
            "0.195183, 0.204656, 0.223833, 0.260784, 0.329231, 0.459383, 0.72853, 1.37308" \
          );
        }
      }
    }
  }
}
