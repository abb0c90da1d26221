/* Written by Crell from its own ngspice runs; header from the kit's Liberty. */
library ("crell_aoi221_nBADCE_pECDAB__tt_025C_1v80") {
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
  nom_temperature : 25.0;
  nom_voltage : 1.8;
  output_threshold_pct_fall : 50.0;
  output_threshold_pct_rise : 50.0;
  slew_derate_from_library : 1.0;
  slew_lower_threshold_pct_fall : 20.0;
  slew_lower_threshold_pct_rise : 20.0;
  slew_upper_threshold_pct_fall : 80.0;
  slew_upper_threshold_pct_rise : 80.0;
  default_operating_conditions : "tt_025C_1v80";
  operating_conditions ("tt_025C_1v80") {
    process : 1.0;
    voltage : 1.8;
    temperature : 25.0;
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
  cell ("crell_aoi221_nBADCE_pECDAB") {
    area : 6.0225;
    cell_leakage_power : 1.24898;
    leakage_power () {
      value : 9.90832e-05;
      when : "!A&!B&!C&!D&!E";
    }
    leakage_power () {
      value : 2.69074;
      when : "!A&!B&!C&!D&E";
    }
    leakage_power () {
      value : 0.000153571;
      when : "!A&!B&!C&D&!E";
    }
    leakage_power () {
      value : 2.6906;
      when : "!A&!B&!C&D&E";
    }
    leakage_power () {
      value : 0.00017086;
      when : "!A&!B&C&!D&!E";
    }
    leakage_power () {
      value : 2.6906;
      when : "!A&!B&C&!D&E";
    }
    leakage_power () {
      value : 2.56908;
      when : "!A&!B&C&D&!E";
    }
    leakage_power () {
      value : 0.120704;
      when : "!A&!B&C&D&E";
    }
    leakage_power () {
      value : 0.000153588;
      when : "!A&B&!C&!D&!E";
    }
    leakage_power () {
      value : 2.6906;
      when : "!A&B&!C&!D&E";
    }
    leakage_power () {
      value : 0.000208077;
      when : "!A&B&!C&D&!E";
    }
    leakage_power () {
      value : 2.69046;
      when : "!A&B&!C&D&E";
    }
    leakage_power () {
      value : 0.000225351;
      when : "!A&B&C&!D&!E";
    }
    leakage_power () {
      value : 2.69046;
      when : "!A&B&C&!D&E";
    }
    leakage_power () {
      value : 2.56895;
      when : "!A&B&C&D&!E";
    }
    leakage_power () {
      value : 0.120703;
      when : "!A&B&C&D&E";
    }
    leakage_power () {
      value : 0.000170893;
      when : "A&!B&!C&!D&!E";
    }
    leakage_power () {
      value : 2.6906;
      when : "A&!B&!C&!D&E";
    }
    leakage_power () {
      value : 0.000225413;
      when : "A&!B&!C&D&!E";
    }
    leakage_power () {
      value : 2.69046;
      when : "A&!B&!C&D&E";
    }
    leakage_power () {
      value : 0.000242759;
      when : "A&!B&C&!D&!E";
    }
    leakage_power () {
      value : 2.69046;
      when : "A&!B&C&!D&E";
    }
    leakage_power () {
      value : 2.56896;
      when : "A&!B&C&D&!E";
    }
    leakage_power () {
      value : 0.120703;
      when : "A&!B&C&D&E";
    }
    leakage_power () {
      value : 2.44197;
      when : "A&B&!C&!D&!E";
    }
    leakage_power () {
      value : 0.120709;
      when : "A&B&!C&!D&E";
    }
    leakage_power () {
      value : 2.34978;
      when : "A&B&!C&D&!E";
    }
    leakage_power () {
      value : 0.120708;
      when : "A&B&!C&D&E";
    }
    leakage_power () {
      value : 2.34978;
      when : "A&B&C&!D&!E";
    }
    leakage_power () {
      value : 0.120708;
      when : "A&B&C&!D&E";
    }
    leakage_power () {
      value : 0.119176;
      when : "A&B&C&D&!E";
    }
    leakage_power () {
      value : 0.0586942;
      when : "A&B&C&D&E";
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
      capacitance : 0.00210047;
      rise_capacitance : 0.00211181;
      fall_capacitance : 0.00208912;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : input;
      capacitance : 0.00214082;
      rise_capacitance : 0.00213023;
      fall_capacitance : 0.00215141;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("C") {
      direction : input;
      capacitance : 0.00210037;
      rise_capacitance : 0.00211666;
      fall_capacitance : 0.00208408;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("D") {
      direction : input;
      capacitance : 0.00214149;
      rise_capacitance : 0.00213536;
      fall_capacitance : 0.00214763;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("E") {
      direction : input;
      capacitance : 0.00215801;
      rise_capacitance : 0.00216299;
      fall_capacitance : 0.00215302;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "!(E|(A&B)|(C&D))";
      max_capacitance : 0.0613183;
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
            "0.149219, 0.159169, 0.181387, 0.230845, 0.341343, 0.589063, 1.14723, 2.4066", \
            "0.151545, 0.161519, 0.183786, 0.233315, 0.343892, 0.591669, 1.14983, 2.40928", \
            "0.155764, 0.165772, 0.188102, 0.237727, 0.348419, 0.596303, 1.15455, 2.41405", \
            "0.16276, 0.172785, 0.195162, 0.244889, 0.355724, 0.60375, 1.16212, 2.42166", \
            "0.173683, 0.183704, 0.206067, 0.255836, 0.366796, 0.615004, 1.17351, 2.43321", \
            "0.190254, 0.200263, 0.222589, 0.27231, 0.383287, 0.631642, 1.19033, 2.45016", \
            "0.213533, 0.22422, 0.247517, 0.297402, 0.408291, 0.656666, 1.21557, 2.47551", \
            "0.238156, 0.250391, 0.276905, 0.332741, 0.448199, 0.696614, 1.25561, 2.51588", \
            "0.261262, 0.275951, 0.307426, 0.372609, 0.503662, 0.764489, 1.3235, 2.58379", \
            "0.286858, 0.304608, 0.342344, 0.419506, 0.57173, 0.866102, 1.44357, 2.70281" \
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
            "0.111121, 0.124983, 0.156279, 0.226244, 0.383703, 0.737976, 1.53587, 3.3379", \
            "0.111076, 0.124997, 0.156224, 0.226288, 0.383858, 0.737998, 1.53647, 3.33832", \
            "0.11114, 0.124978, 0.156288, 0.226281, 0.383771, 0.738033, 1.5364, 3.33867", \
            "0.111162, 0.125004, 0.156295, 0.22634, 0.383781, 0.738031, 1.53664, 3.33771", \
            "0.111236, 0.125105, 0.15624, 0.226339, 0.383728, 0.737991, 1.53667, 3.33815", \
            "0.112416, 0.125984, 0.156842, 0.226495, 0.383877, 0.738028, 1.53654, 3.3391", \
            "0.122467, 0.135102, 0.164253, 0.231015, 0.38445, 0.738026, 1.53565, 3.3385", \
            "0.146369, 0.159392, 0.188349, 0.251522, 0.397162, 0.740033, 1.53657, 3.33819", \
            "0.187954, 0.201649, 0.232031, 0.29779, 0.439588, 0.763542, 1.5385, 3.33772", \
            "0.252292, 0.267264, 0.300288, 0.371169, 0.520443, 0.837238, 1.57329, 3.33925" \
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
            "0.0483342, 0.0535128, 0.0644751, 0.0871353, 0.133876, 0.232524, 0.447936, 0.92834", \
            "0.0511217, 0.0562946, 0.0672488, 0.0898992, 0.136636, 0.235283, 0.4507, 0.93111", \
            "0.0556441, 0.0608028, 0.0717434, 0.0943747, 0.1411, 0.239749, 0.455169, 0.935584", \
            "0.0632316, 0.0683037, 0.07915, 0.101725, 0.148444, 0.247101, 0.462528, 0.942943", \
            "0.0769975, 0.0817904, 0.09215, 0.114405, 0.161054, 0.259768, 0.475242, 0.95569", \
            "0.0982683, 0.103512, 0.114559, 0.136973, 0.183119, 0.281882, 0.497466, 0.977984", \
            "0.128156, 0.134299, 0.147047, 0.172379, 0.221575, 0.320431, 0.536283, 1.01695", \
            "0.167309, 0.17499, 0.190873, 0.221928, 0.279745, 0.387126, 0.603885, 1.08496", \
            "0.216746, 0.226522, 0.246864, 0.286717, 0.359862, 0.488201, 0.721046, 1.20338", \
            "0.278426, 0.290981, 0.317201, 0.368838, 0.463857, 0.62766, 0.904558, 1.40881" \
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
            "0.0616804, 0.0665894, 0.0776435, 0.102278, 0.157406, 0.281517, 0.562841, 1.19896", \
            "0.0614215, 0.0663412, 0.0774185, 0.102134, 0.157344, 0.28146, 0.562729, 1.19905", \
            "0.0609643, 0.0659504, 0.0771068, 0.101913, 0.15721, 0.281487, 0.562734, 1.19921", \
            "0.0605832, 0.0654428, 0.0764999, 0.101546, 0.157119, 0.281448, 0.562727, 1.19894", \
            "0.0622987, 0.0668189, 0.0772623, 0.101353, 0.156751, 0.281385, 0.562727, 1.19922", \
            "0.0699948, 0.073773, 0.0828993, 0.104965, 0.157682, 0.281192, 0.562743, 1.19889", \
            "0.0861201, 0.0900791, 0.0990006, 0.119174, 0.166527, 0.283632, 0.562802, 1.19898", \
            "0.112867, 0.117252, 0.127, 0.148236, 0.194352, 0.30009, 0.56574, 1.19925", \
            "0.154956, 0.160181, 0.171661, 0.195931, 0.245851, 0.349815, 0.591351, 1.20073", \
            "0.219122, 0.225787, 0.240075, 0.269642, 0.328028, 0.441715, 0.673979, 1.23401" \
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
            "0.126728, 0.13684, 0.159272, 0.208916, 0.319462, 0.567115, 1.12515, 2.38449", \
            "0.128844, 0.139011, 0.161566, 0.211394, 0.322163, 0.569986, 1.12813, 2.38742", \
            "0.132574, 0.142789, 0.165449, 0.215498, 0.326558, 0.574646, 1.13292, 2.39247", \
            "0.138938, 0.149154, 0.17186, 0.222059, 0.333443, 0.581896, 1.14049, 2.40015", \
            "0.149297, 0.159447, 0.182071, 0.232263, 0.343857, 0.592708, 1.15169, 2.41155", \
            "0.165425, 0.175554, 0.198049, 0.248029, 0.359538, 0.608699, 1.16808, 2.42834", \
            "0.185818, 0.197096, 0.221464, 0.272574, 0.383783, 0.632871, 1.19266, 2.45329", \
            "0.205426, 0.218626, 0.246756, 0.304885, 0.423006, 0.672022, 1.23194, 2.49306", \
            "0.220938, 0.237149, 0.271202, 0.339944, 0.474937, 0.739285, 1.29898, 2.56032", \
            "0.235841, 0.255727, 0.297215, 0.379732, 0.537878, 0.837496, 1.41844, 2.67845" \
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
            "0.0931377, 0.106887, 0.137858, 0.207648, 0.364655, 0.718328, 1.51636, 3.318", \
            "0.0931341, 0.106904, 0.137865, 0.207551, 0.364611, 0.718172, 1.51629, 3.31742", \
            "0.0931848, 0.106927, 0.137877, 0.207619, 0.364744, 0.718329, 1.51646, 3.31773", \
            "0.0932159, 0.10694, 0.137895, 0.207657, 0.364709, 0.718302, 1.51626, 3.31859", \
            "0.0934597, 0.107121, 0.137957, 0.207555, 0.364587, 0.718387, 1.51617, 3.31737", \
            "0.0959466, 0.109035, 0.139066, 0.207942, 0.364746, 0.718365, 1.5165, 3.31767", \
            "0.108711, 0.120777, 0.148678, 0.213867, 0.365969, 0.718346, 1.51647, 3.31761", \
            "0.133536, 0.146293, 0.174827, 0.237296, 0.380244, 0.721007, 1.51663, 3.31708", \
            "0.176623, 0.190046, 0.219773, 0.284747, 0.425797, 0.746002, 1.51891, 3.31747", \
            "0.248303, 0.258578, 0.290279, 0.359296, 0.507449, 0.82297, 1.55432, 3.31726" \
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
            "0.042403, 0.0475958, 0.0585826, 0.0812678, 0.128033, 0.226687, 0.442095, 0.922487", \
            "0.0449582, 0.0501373, 0.0611058, 0.0837729, 0.13053, 0.229181, 0.444594, 0.924999", \
            "0.0496287, 0.0547613, 0.0656758, 0.0883074, 0.135041, 0.233695, 0.44912, 0.929524", \
            "0.0582958, 0.0632475, 0.0739475, 0.0964162, 0.143105, 0.241766, 0.457197, 0.937616", \
            "0.0750721, 0.0794154, 0.0892285, 0.111031, 0.157468, 0.256102, 0.471553, 0.95199", \
            "0.0999047, 0.105326, 0.116459, 0.137901, 0.183066, 0.28146, 0.49688, 0.977304", \
            "0.131594, 0.138428, 0.152503, 0.179799, 0.22928, 0.326278, 0.541424, 1.02176", \
            "0.171604, 0.180167, 0.198002, 0.232924, 0.296744, 0.406108, 0.619907, 1.09971", \
            "0.221867, 0.232652, 0.255149, 0.299606, 0.381866, 0.523987, 0.758543, 1.23674", \
            "0.285268, 0.298729, 0.327096, 0.383463, 0.488768, 0.672841, 0.977016, 1.47813" \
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
            "0.0624097, 0.0672449, 0.0781439, 0.102633, 0.15758, 0.281529, 0.562767, 1.19924", \
            "0.061844, 0.0667606, 0.0777804, 0.102368, 0.157479, 0.281528, 0.562798, 1.19923", \
            "0.0606031, 0.0657956, 0.0771356, 0.102004, 0.157313, 0.281489, 0.562789, 1.19902", \
            "0.0601701, 0.0649123, 0.0758819, 0.101268, 0.157021, 0.281481, 0.56273, 1.19913", \
            "0.0640902, 0.0681713, 0.0778387, 0.101029, 0.15643, 0.281378, 0.562667, 1.19897", \
            "0.0774598, 0.0806994, 0.0886278, 0.108332, 0.158204, 0.281089, 0.562691, 1.19902", \
            "0.100444, 0.104586, 0.113509, 0.13217, 0.174165, 0.284806, 0.562738, 1.19927", \
            "0.134702, 0.13986, 0.150919, 0.173663, 0.218272, 0.313, 0.566624, 1.19927", \
            "0.184915, 0.191549, 0.205635, 0.234291, 0.289288, 0.390474, 0.609385, 1.2008", \
            "0.259047, 0.267773, 0.286138, 0.322839, 0.392264, 0.517437, 0.737795, 1.25331" \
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
            "0.128352, 0.138299, 0.160515, 0.209974, 0.320466, 0.56819, 1.12635, 2.38579", \
            "0.130182, 0.140163, 0.162425, 0.211955, 0.322524, 0.570305, 1.1285, 2.38797", \
            "0.133705, 0.143707, 0.166037, 0.215657, 0.326342, 0.574226, 1.13249, 2.39201", \
            "0.139815, 0.14984, 0.172206, 0.221928, 0.332758, 0.580785, 1.13915, 2.39873", \
            "0.149966, 0.15999, 0.182378, 0.232142, 0.343091, 0.59129, 1.1498, 2.4095", \
            "0.167056, 0.177115, 0.199522, 0.249305, 0.360341, 0.608733, 1.16744, 2.42722", \
            "0.192111, 0.20352, 0.228137, 0.27915, 0.390289, 0.638853, 1.19787, 2.45789", \
            "0.223056, 0.236619, 0.265536, 0.32498, 0.443326, 0.692012, 1.25113, 2.51144", \
            "0.261195, 0.2779, 0.313274, 0.384779, 0.523253, 0.786801, 1.34557, 2.6056", \
            "0.310268, 0.330381, 0.373231, 0.460452, 0.627899, 0.935729, 1.51352, 2.77196" \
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
            "0.111102, 0.124935, 0.15627, 0.226341, 0.383685, 0.738026, 1.5367, 3.33774", \
            "0.111105, 0.124981, 0.156267, 0.226372, 0.383745, 0.738013, 1.53598, 3.33909", \
            "0.11105, 0.124954, 0.156262, 0.226378, 0.383866, 0.738017, 1.53672, 3.3382", \
            "0.111095, 0.124983, 0.15627, 0.226374, 0.383875, 0.738041, 1.5367, 3.33895", \
            "0.111299, 0.125141, 0.156372, 0.22638, 0.383768, 0.737851, 1.53625, 3.33804", \
            "0.115477, 0.128609, 0.15846, 0.226833, 0.383701, 0.738033, 1.53647, 3.33847", \
            "0.132037, 0.143857, 0.171307, 0.235492, 0.385799, 0.737995, 1.5367, 3.33894", \
            "0.163373, 0.176474, 0.205136, 0.26539, 0.404142, 0.740993, 1.53658, 3.33806", \
            "0.209025, 0.224375, 0.256818, 0.323854, 0.460281, 0.770797, 1.53708, 3.3379", \
            "0.267673, 0.28601, 0.324975, 0.404326, 0.559584, 0.864273, 1.57783, 3.33848" \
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
            "0.0432458, 0.0473732, 0.056377, 0.07588, 0.118548, 0.213186, 0.425573, 0.904186", \
            "0.0461434, 0.0502827, 0.0592997, 0.0788229, 0.121508, 0.21615, 0.428545, 0.907166", \
            "0.0506828, 0.0548435, 0.0639009, 0.0834716, 0.126196, 0.220868, 0.433275, 0.911901", \
            "0.0579518, 0.062131, 0.0712408, 0.0909011, 0.133719, 0.228459, 0.440905, 0.91955", \
            "0.0700985, 0.0744691, 0.0837021, 0.103443, 0.14643, 0.241306, 0.45384, 0.932532", \
            "0.0875314, 0.0926155, 0.103252, 0.12477, 0.168355, 0.263498, 0.476195, 0.95499", \
            "0.110688, 0.117104, 0.130326, 0.15614, 0.205227, 0.301991, 0.515064, 0.994046", \
            "0.139572, 0.147974, 0.165244, 0.198508, 0.258789, 0.367457, 0.582638, 1.06208", \
            "0.174401, 0.185539, 0.208421, 0.252343, 0.330752, 0.463991, 0.699348, 1.18044", \
            "0.215625, 0.230347, 0.260588, 0.318731, 0.422416, 0.595186, 0.878824, 1.38569" \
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
            "0.0466035, 0.0511883, 0.0616953, 0.0857225, 0.140612, 0.265103, 0.546924, 1.18344", \
            "0.0465907, 0.0511785, 0.0616865, 0.0857187, 0.140599, 0.265136, 0.546962, 1.1831", \
            "0.0465002, 0.0511159, 0.0616587, 0.0857138, 0.140625, 0.265137, 0.546993, 1.18319", \
            "0.0465253, 0.0510616, 0.0615255, 0.0856718, 0.140626, 0.265117, 0.54693, 1.18344", \
            "0.0489977, 0.0532335, 0.0630806, 0.0862281, 0.140607, 0.265106, 0.54697, 1.18341", \
            "0.0575982, 0.0614922, 0.0702523, 0.091231, 0.14261, 0.265194, 0.546972, 1.18343", \
            "0.0736696, 0.0777664, 0.0869255, 0.107189, 0.153312, 0.268648, 0.54699, 1.18324", \
            "0.100007, 0.104693, 0.114891, 0.136692, 0.183056, 0.287121, 0.550767, 1.18346", \
            "0.141241, 0.146833, 0.158937, 0.184169, 0.235016, 0.339333, 0.577984, 1.18554", \
            "0.204247, 0.211302, 0.226337, 0.257232, 0.317118, 0.431746, 0.663756, 1.21998" \
          );
        }
      }
      timing () {
        related_pin : "D";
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
            "0.105872, 0.115979, 0.138407, 0.188048, 0.29859, 0.546239, 1.10422, 2.36362", \
            "0.107496, 0.117663, 0.140214, 0.190036, 0.300805, 0.548621, 1.10674, 2.36606", \
            "0.110523, 0.120731, 0.14339, 0.193435, 0.304494, 0.552575, 1.1109, 2.37033", \
            "0.116007, 0.126215, 0.148909, 0.199112, 0.310497, 0.558943, 1.11753, 2.3772", \
            "0.125559, 0.135728, 0.15836, 0.208556, 0.320142, 0.568997, 1.12795, 2.38774", \
            "0.141798, 0.152176, 0.174893, 0.224997, 0.336576, 0.585755, 1.14517, 2.40546", \
            "0.161928, 0.174291, 0.200556, 0.254168, 0.365804, 0.615068, 1.175, 2.43573", \
            "0.185859, 0.201023, 0.232622, 0.295654, 0.4181, 0.667483, 1.22748, 2.48877", \
            "0.214005, 0.232756, 0.271855, 0.34889, 0.493345, 0.761678, 1.32113, 2.5821", \
            "0.250929, 0.273369, 0.320469, 0.414436, 0.590558, 0.906222, 1.48839, 2.74773" \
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
            "0.0930496, 0.106842, 0.13783, 0.207625, 0.364649, 0.718326, 1.51646, 3.31761", \
            "0.0931088, 0.106856, 0.137845, 0.207589, 0.364739, 0.718327, 1.51641, 3.31671", \
            "0.0930788, 0.106853, 0.137835, 0.207589, 0.364687, 0.718383, 1.51649, 3.31764", \
            "0.0931238, 0.106898, 0.137868, 0.207633, 0.364516, 0.718357, 1.51642, 3.31763", \
            "0.0936992, 0.107292, 0.138055, 0.207632, 0.364727, 0.718209, 1.5164, 3.31758", \
            "0.100251, 0.112874, 0.141821, 0.208666, 0.364624, 0.718362, 1.51643, 3.31794", \
            "0.120318, 0.132227, 0.157827, 0.219644, 0.367658, 0.718342, 1.51599, 3.31803", \
            "0.151453, 0.164646, 0.193419, 0.253735, 0.388391, 0.722257, 1.51651, 3.31856", \
            "0.195946, 0.211305, 0.244201, 0.311845, 0.448684, 0.754244, 1.51851, 3.31778", \
            "0.255107, 0.273057, 0.311908, 0.391858, 0.548071, 0.851577, 1.56017, 3.31729" \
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
            "0.0373618, 0.0414989, 0.0505126, 0.0700264, 0.112699, 0.207339, 0.419727, 0.898338", \
            "0.0399358, 0.0440902, 0.0531311, 0.0726776, 0.115381, 0.210035, 0.422432, 0.901058", \
            "0.0444716, 0.0486485, 0.0577312, 0.0773355, 0.120098, 0.214793, 0.427212, 0.905846", \
            "0.0525869, 0.0567362, 0.0658278, 0.0854952, 0.128342, 0.223104, 0.435564, 0.914219", \
            "0.0669501, 0.0713719, 0.0803839, 0.0999032, 0.142794, 0.237626, 0.450144, 0.928824", \
            "0.0855669, 0.0913134, 0.103041, 0.125415, 0.168307, 0.263099, 0.475611, 0.954307", \
            "0.108488, 0.115937, 0.131223, 0.160513, 0.212638, 0.307974, 0.520248, 0.998853", \
            "0.136734, 0.146314, 0.16606, 0.204189, 0.272496, 0.386751, 0.598808, 1.07686", \
            "0.171269, 0.18359, 0.209042, 0.258321, 0.347204, 0.496861, 0.737443, 1.21393", \
            "0.214067, 0.22987, 0.262401, 0.325564, 0.440101, 0.634913, 0.949264, 1.4553" \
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
            "0.0467321, 0.0512934, 0.0617593, 0.0857481, 0.140628, 0.265139, 0.546957, 1.18337", \
            "0.046663, 0.051246, 0.0617286, 0.0857392, 0.140629, 0.265191, 0.546967, 1.18347", \
            "0.0463608, 0.05106, 0.0616544, 0.0857124, 0.140625, 0.265202, 0.547006, 1.18335", \
            "0.0466859, 0.0510939, 0.0614012, 0.0856239, 0.140622, 0.265137, 0.547009, 1.1831", \
            "0.0521399, 0.0558902, 0.0648431, 0.0867221, 0.14058, 0.265108, 0.546929, 1.18342", \
            "0.0662099, 0.0699578, 0.0778025, 0.0963323, 0.144121, 0.265207, 0.546964, 1.18345", \
            "0.0880096, 0.0925221, 0.102109, 0.121853, 0.162902, 0.270637, 0.546963, 1.18313", \
            "0.120542, 0.126178, 0.138086, 0.162189, 0.208457, 0.301923, 0.552245, 1.18322", \
            "0.168744, 0.175911, 0.190986, 0.221222, 0.27842, 0.381755, 0.597573, 1.18532", \
            "0.240589, 0.249986, 0.269581, 0.308234, 0.380038, 0.507494, 0.729089, 1.24155" \
          );
        }
      }
      timing () {
        related_pin : "E";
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
            "0.090661, 0.100772, 0.123292, 0.173198, 0.284148, 0.532219, 1.0906, 2.35013", \
            "0.0918952, 0.10203, 0.124606, 0.174649, 0.285805, 0.534079, 1.09258, 2.35223", \
            "0.094548, 0.104682, 0.12729, 0.177426, 0.288806, 0.537338, 1.09605, 2.35582", \
            "0.100062, 0.110136, 0.132662, 0.182763, 0.294255, 0.543052, 1.10202, 2.36197", \
            "0.111076, 0.120955, 0.143213, 0.193015, 0.304295, 0.553157, 1.11237, 2.37255", \
            "0.13322, 0.142157, 0.163465, 0.212492, 0.323011, 0.57134, 1.1305, 2.39079", \
            "0.165611, 0.17693, 0.200795, 0.249061, 0.357832, 0.604593, 1.1628, 2.42278", \
            "0.203298, 0.217633, 0.247805, 0.30809, 0.422119, 0.665717, 1.22104, 2.47951", \
            "0.246153, 0.263862, 0.301491, 0.377381, 0.520731, 0.777521, 1.32727, 2.58113", \
            "0.297223, 0.318337, 0.36356, 0.456459, 0.635804, 0.956199, 1.52084, 2.76466" \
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
            "0.109475, 0.123727, 0.155563, 0.226159, 0.383844, 0.738022, 1.53645, 3.33909", \
            "0.109276, 0.123579, 0.155463, 0.226131, 0.383699, 0.737771, 1.53593, 3.33791", \
            "0.1088, 0.123146, 0.155234, 0.226107, 0.383834, 0.738028, 1.53589, 3.33791", \
            "0.107587, 0.122146, 0.15459, 0.225921, 0.38379, 0.738031, 1.536, 3.33807", \
            "0.106413, 0.120391, 0.152437, 0.225099, 0.383777, 0.738034, 1.53581, 3.33801", \
            "0.11364, 0.126624, 0.155984, 0.223999, 0.383316, 0.737994, 1.53662, 3.33917", \
            "0.135044, 0.1481, 0.174888, 0.236701, 0.384139, 0.737918, 1.53643, 3.33793", \
            "0.161294, 0.177631, 0.211359, 0.276448, 0.410649, 0.739913, 1.53657, 3.33893", \
            "0.199681, 0.219415, 0.259972, 0.338967, 0.483547, 0.78275, 1.53647, 3.3383", \
            "0.253128, 0.276678, 0.32569, 0.422006, 0.598746, 0.908725, 1.59432, 3.33788" \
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
            "0.0169901, 0.0193082, 0.0243983, 0.0356005, 0.0605834, 0.116688, 0.243284, 0.529108", \
            "0.0198018, 0.0221398, 0.0272806, 0.038553, 0.0636038, 0.119747, 0.246367, 0.532199", \
            "0.0248334, 0.027197, 0.0323487, 0.0436764, 0.0687935, 0.124995, 0.251635, 0.537485", \
            "0.0315946, 0.0348496, 0.0411056, 0.0526486, 0.0777994, 0.134046, 0.26072, 0.546584", \
            "0.0399052, 0.0442779, 0.0527243, 0.0676681, 0.0935536, 0.14979, 0.276473, 0.562299", \
            "0.0498616, 0.0556927, 0.0670213, 0.0871779, 0.120331, 0.17733, 0.303906, 0.589719", \
            "0.061438, 0.0691902, 0.0842791, 0.111277, 0.155898, 0.225532, 0.351975, 0.637564", \
            "0.0742663, 0.0845731, 0.104625, 0.140586, 0.200293, 0.293739, 0.436508, 0.721346", \
            "0.0871904, 0.100831, 0.12746, 0.175283, 0.254813, 0.37978, 0.569832, 0.868598", \
            "0.100979, 0.118867, 0.153595, 0.216078, 0.320386, 0.486445, 0.740471, 1.12101" \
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
            "0.0236751, 0.0266061, 0.033195, 0.0478775, 0.0806311, 0.154228, 0.320327, 0.695779", \
            "0.0236924, 0.0266056, 0.0331932, 0.0478763, 0.0806276, 0.15423, 0.32032, 0.695771", \
            "0.0253106, 0.0277091, 0.0335872, 0.0478751, 0.0806311, 0.154229, 0.320379, 0.695774", \
            "0.0303479, 0.0321652, 0.0368977, 0.0492503, 0.0806302, 0.154221, 0.320329, 0.695777", \
            "0.0413815, 0.0428562, 0.0462541, 0.0559524, 0.0831341, 0.154231, 0.320391, 0.695771", \
            "0.0578742, 0.0595958, 0.0637458, 0.0730539, 0.0947346, 0.157238, 0.32037, 0.695771", \
            "0.0821103, 0.084106, 0.0890631, 0.100473, 0.123819, 0.175184, 0.322482, 0.695785", \
            "0.11811, 0.120443, 0.126382, 0.140432, 0.169732, 0.223646, 0.346975, 0.696152", \
            "0.172101, 0.174865, 0.182133, 0.199485, 0.236241, 0.304933, 0.422569, 0.723708", \
            "0.25356, 0.257073, 0.266066, 0.288045, 0.334502, 0.421743, 0.571305, 0.833849" \
          );
        }
      }
    }
  }
}
