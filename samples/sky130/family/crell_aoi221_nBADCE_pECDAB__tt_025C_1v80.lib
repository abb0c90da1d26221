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
      value : 9.89697e-05;
      when : "!A&!B&!C&!D&!E";
    }
    leakage_power () {
      value : 2.69074;
      when : "!A&!B&!C&!D&E";
    }
    leakage_power () {
      value : 0.000153481;
      when : "!A&!B&!C&D&!E";
    }
    leakage_power () {
      value : 2.6906;
      when : "!A&!B&!C&D&E";
    }
    leakage_power () {
      value : 0.00017075;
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
      value : 0.000153481;
      when : "!A&B&!C&!D&!E";
    }
    leakage_power () {
      value : 2.6906;
      when : "!A&B&!C&!D&E";
    }
    leakage_power () {
      value : 0.000207991;
      when : "!A&B&!C&D&!E";
    }
    leakage_power () {
      value : 2.69046;
      when : "!A&B&!C&D&E";
    }
    leakage_power () {
      value : 0.000225261;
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
      value : 0.00017075;
      when : "A&!B&!C&!D&!E";
    }
    leakage_power () {
      value : 2.6906;
      when : "A&!B&!C&!D&E";
    }
    leakage_power () {
      value : 0.000225261;
      when : "A&!B&!C&D&!E";
    }
    leakage_power () {
      value : 2.69046;
      when : "A&!B&!C&D&E";
    }
    leakage_power () {
      value : 0.000242531;
      when : "A&!B&C&!D&!E";
    }
    leakage_power () {
      value : 2.69046;
      when : "A&!B&C&!D&E";
    }
    leakage_power () {
      value : 2.56895;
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
      value : 0.120708;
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
      value : 0.0586941;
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
      capacitance : 0.00210152;
      rise_capacitance : 0.00211278;
      fall_capacitance : 0.00209027;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : input;
      capacitance : 0.00214263;
      rise_capacitance : 0.00213159;
      fall_capacitance : 0.00215367;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("C") {
      direction : input;
      capacitance : 0.00210366;
      rise_capacitance : 0.00211752;
      fall_capacitance : 0.00208981;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("D") {
      direction : input;
      capacitance : 0.00214354;
      rise_capacitance : 0.00213622;
      fall_capacitance : 0.00215086;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("E") {
      direction : input;
      capacitance : 0.00215848;
      rise_capacitance : 0.00216394;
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
            "0.111148, 0.125031, 0.156287, 0.226382, 0.383811, 0.738008, 1.53641, 3.33909", \
            "0.111153, 0.125021, 0.156292, 0.226392, 0.383858, 0.738002, 1.53649, 3.33916", \
            "0.11116, 0.12505, 0.156291, 0.226393, 0.383771, 0.738041, 1.53669, 3.33867", \
            "0.111167, 0.125015, 0.156303, 0.226393, 0.38382, 0.738031, 1.5367, 3.33907", \
            "0.111355, 0.125141, 0.156366, 0.226398, 0.383773, 0.73804, 1.53667, 3.33896", \
            "0.113427, 0.126772, 0.157178, 0.226604, 0.383883, 0.738028, 1.53664, 3.33917", \
            "0.124812, 0.137293, 0.165955, 0.232074, 0.384831, 0.738026, 1.53665, 3.3391", \
            "0.149804, 0.162669, 0.191259, 0.253852, 0.398446, 0.740452, 1.53661, 3.33906", \
            "0.191674, 0.205287, 0.235159, 0.300477, 0.441577, 0.764446, 1.53868, 3.33914", \
            "0.253815, 0.268863, 0.301904, 0.372552, 0.522012, 0.838411, 1.57374, 3.33926" \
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
            "0.0483343, 0.0535128, 0.0644751, 0.0871353, 0.133876, 0.232525, 0.447942, 0.92834", \
            "0.0511217, 0.0562946, 0.0672494, 0.0898992, 0.136636, 0.235283, 0.450703, 0.93111", \
            "0.0556454, 0.0608052, 0.0717434, 0.0943769, 0.1411, 0.239749, 0.455169, 0.935584", \
            "0.0632329, 0.0683037, 0.0791504, 0.101728, 0.148447, 0.247101, 0.462529, 0.942944", \
            "0.0770017, 0.0817906, 0.0921517, 0.114405, 0.161055, 0.259768, 0.475244, 0.955691", \
            "0.0982703, 0.103513, 0.114563, 0.136973, 0.183119, 0.281882, 0.497471, 0.977989", \
            "0.128156, 0.134299, 0.14705, 0.172384, 0.221575, 0.320434, 0.536285, 1.01696", \
            "0.167316, 0.17499, 0.190873, 0.221933, 0.279746, 0.387126, 0.603886, 1.08496", \
            "0.216746, 0.226522, 0.246867, 0.286728, 0.359862, 0.488201, 0.721061, 1.20338", \
            "0.278427, 0.290987, 0.317201, 0.368843, 0.463862, 0.62766, 0.904558, 1.40882" \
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
            "0.061729, 0.0666439, 0.0776785, 0.102323, 0.157438, 0.281517, 0.562841, 1.19896", \
            "0.0614215, 0.0663487, 0.0774433, 0.102143, 0.157353, 0.281499, 0.56283, 1.19905", \
            "0.0609643, 0.0659504, 0.0771068, 0.101917, 0.15721, 0.281509, 0.562798, 1.19921", \
            "0.0605832, 0.0654428, 0.0764999, 0.101546, 0.157119, 0.28147, 0.562732, 1.19915", \
            "0.0624853, 0.0669588, 0.0773422, 0.101356, 0.156751, 0.281385, 0.562727, 1.19922", \
            "0.070589, 0.0743448, 0.0833452, 0.105236, 0.157839, 0.281192, 0.562743, 1.19889", \
            "0.0871038, 0.0910318, 0.099901, 0.119898, 0.16694, 0.283778, 0.562802, 1.19898", \
            "0.114315, 0.118676, 0.128322, 0.149347, 0.195206, 0.300518, 0.565814, 1.19925", \
            "0.156726, 0.161958, 0.173337, 0.197378, 0.247054, 0.350683, 0.591643, 1.20073", \
            "0.220802, 0.22747, 0.241701, 0.271221, 0.329354, 0.442886, 0.67474, 1.23423" \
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
            "0.0931903, 0.106912, 0.137873, 0.207648, 0.364655, 0.718328, 1.51642, 3.31818", \
            "0.0932119, 0.106928, 0.137883, 0.207593, 0.364611, 0.718379, 1.51654, 3.31856", \
            "0.0932456, 0.106955, 0.137889, 0.207628, 0.364744, 0.718329, 1.51646, 3.31858", \
            "0.0933362, 0.107015, 0.137896, 0.207657, 0.364709, 0.718395, 1.51648, 3.31859", \
            "0.0937128, 0.107296, 0.138049, 0.207683, 0.364708, 0.718387, 1.51655, 3.31799", \
            "0.0974218, 0.110334, 0.139816, 0.208118, 0.364746, 0.718365, 1.51657, 3.31855", \
            "0.111841, 0.123625, 0.150866, 0.21522, 0.366518, 0.718413, 1.51655, 3.31761", \
            "0.137793, 0.150333, 0.178266, 0.240033, 0.381504, 0.721347, 1.51663, 3.31855", \
            "0.18107, 0.194038, 0.223463, 0.287743, 0.427802, 0.746673, 1.51898, 3.318", \
            "0.25122, 0.261224, 0.292052, 0.361382, 0.509172, 0.824092, 1.55548, 3.31864" \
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
            "0.0624097, 0.0672451, 0.0781455, 0.102633, 0.15758, 0.281579, 0.562767, 1.19924", \
            "0.061844, 0.0667606, 0.0777835, 0.102369, 0.157479, 0.28153, 0.562798, 1.19923", \
            "0.0606031, 0.0657956, 0.0771358, 0.102006, 0.157318, 0.281491, 0.562827, 1.19909", \
            "0.0601701, 0.0649123, 0.0758952, 0.101268, 0.157052, 0.281481, 0.56273, 1.19913", \
            "0.0640957, 0.0681722, 0.0778471, 0.101029, 0.15644, 0.281393, 0.562701, 1.19897", \
            "0.0774598, 0.0806994, 0.0886299, 0.108342, 0.158204, 0.281111, 0.562741, 1.19902", \
            "0.10045, 0.104587, 0.11351, 0.13217, 0.174165, 0.284834, 0.562739, 1.19927", \
            "0.134706, 0.139861, 0.15093, 0.173663, 0.218272, 0.313083, 0.566624, 1.19927", \
            "0.184932, 0.191549, 0.205653, 0.234291, 0.289288, 0.390474, 0.609385, 1.2008", \
            "0.25907, 0.267777, 0.286138, 0.322839, 0.392282, 0.517479, 0.737795, 1.25369" \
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
            "0.13043, 0.140379, 0.162594, 0.212044, 0.322524, 0.570208, 1.12827, 2.38758", \
            "0.132223, 0.142196, 0.164461, 0.213986, 0.324543, 0.57229, 1.13039, 2.38972", \
            "0.13572, 0.145721, 0.168045, 0.217664, 0.32834, 0.576189, 1.13436, 2.39374", \
            "0.141892, 0.151919, 0.174282, 0.223997, 0.334813, 0.582808, 1.1411, 2.4004", \
            "0.15211, 0.16213, 0.184507, 0.234258, 0.3452, 0.593368, 1.15183, 2.41131", \
            "0.169204, 0.179253, 0.201642, 0.251406, 0.362418, 0.610759, 1.16939, 2.42906", \
            "0.194331, 0.205695, 0.230226, 0.281091, 0.39223, 0.640758, 1.1997, 2.45957", \
            "0.224848, 0.238385, 0.267254, 0.326636, 0.444871, 0.693627, 1.25275, 2.51299", \
            "0.261847, 0.278593, 0.314014, 0.385632, 0.524225, 0.787873, 1.34681, 2.60684", \
            "0.310314, 0.330419, 0.373293, 0.460601, 0.628196, 0.936244, 1.51425, 2.77286" \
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
            "0.111106, 0.124993, 0.15627, 0.22637, 0.383852, 0.738026, 1.5367, 3.33914", \
            "0.111105, 0.124992, 0.156269, 0.226385, 0.383811, 0.738013, 1.53653, 3.33909", \
            "0.11111, 0.124995, 0.156268, 0.226378, 0.38388, 0.73804, 1.53672, 3.33848", \
            "0.111132, 0.12502, 0.156275, 0.226374, 0.383875, 0.738041, 1.5367, 3.33903", \
            "0.111443, 0.125247, 0.156394, 0.226402, 0.383768, 0.738024, 1.53662, 3.33915", \
            "0.116134, 0.129204, 0.158849, 0.226834, 0.383853, 0.73804, 1.53647, 3.33905", \
            "0.133212, 0.144867, 0.17212, 0.23601, 0.38613, 0.737995, 1.5367, 3.33907", \
            "0.164443, 0.177381, 0.206143, 0.266144, 0.404324, 0.741135, 1.53659, 3.33912", \
            "0.209442, 0.224661, 0.257061, 0.324235, 0.460608, 0.77104, 1.53801, 3.33808", \
            "0.267673, 0.28601, 0.325003, 0.404606, 0.559697, 0.864393, 1.57794, 3.33922" \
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
            "0.215636, 0.230347, 0.260588, 0.318731, 0.422416, 0.595186, 0.878824, 1.38569" \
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
            "0.0466075, 0.0511951, 0.0616995, 0.0857225, 0.140617, 0.265126, 0.546951, 1.18344", \
            "0.0465907, 0.0511785, 0.0616865, 0.0857187, 0.140615, 0.265136, 0.547009, 1.18338", \
            "0.0465002, 0.0511159, 0.0616587, 0.0857138, 0.140625, 0.265137, 0.546993, 1.18319", \
            "0.0466006, 0.0511219, 0.0615259, 0.0856718, 0.140626, 0.265134, 0.54693, 1.18344", \
            "0.0494129, 0.0535896, 0.0633644, 0.086363, 0.140607, 0.265138, 0.54697, 1.18341", \
            "0.0585134, 0.0623413, 0.0709906, 0.0917413, 0.142809, 0.265194, 0.546993, 1.18345", \
            "0.0750727, 0.079104, 0.0880824, 0.10813, 0.153922, 0.268783, 0.54699, 1.18324", \
            "0.101918, 0.106465, 0.116505, 0.138047, 0.183988, 0.287562, 0.550848, 1.18346", \
            "0.143424, 0.148928, 0.160897, 0.185853, 0.236317, 0.340044, 0.578214, 1.18564", \
            "0.206121, 0.213167, 0.228231, 0.258917, 0.318601, 0.432883, 0.664338, 1.21999" \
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
            "0.107946, 0.118054, 0.14048, 0.190116, 0.300644, 0.548252, 1.10622, 2.36529", \
            "0.10953, 0.119697, 0.142246, 0.192064, 0.302817, 0.550606, 1.10866, 2.36789", \
            "0.112534, 0.122744, 0.1454, 0.195442, 0.306488, 0.554537, 1.11279, 2.37211", \
            "0.11808, 0.128288, 0.15098, 0.201178, 0.312548, 0.560961, 1.11945, 2.37896", \
            "0.127721, 0.137878, 0.160501, 0.210685, 0.32226, 0.571079, 1.12996, 2.38968", \
            "0.144037, 0.154363, 0.177033, 0.227106, 0.338659, 0.587803, 1.14715, 2.40728", \
            "0.164279, 0.176577, 0.202719, 0.256104, 0.367716, 0.616959, 1.17682, 2.4374", \
            "0.187698, 0.20282, 0.234354, 0.29732, 0.419635, 0.66908, 1.22907, 2.49022", \
            "0.214636, 0.233424, 0.272596, 0.34974, 0.494314, 0.762724, 1.32237, 2.58338", \
            "0.250954, 0.273404, 0.320532, 0.414574, 0.590852, 0.906738, 1.48911, 2.74855" \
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
            "0.0930698, 0.106854, 0.137833, 0.207628, 0.364667, 0.718338, 1.51648, 3.31853", \
            "0.0931137, 0.10686, 0.137858, 0.207603, 0.364739, 0.718363, 1.51654, 3.3186", \
            "0.0931159, 0.106859, 0.137868, 0.207605, 0.364689, 0.718383, 1.51649, 3.31852", \
            "0.0931934, 0.106908, 0.137868, 0.207633, 0.364707, 0.718387, 1.51647, 3.31846", \
            "0.0939405, 0.107455, 0.138169, 0.207682, 0.364727, 0.718362, 1.51645, 3.31847", \
            "0.101179, 0.113673, 0.142438, 0.208914, 0.364771, 0.718362, 1.51643, 3.31857", \
            "0.121683, 0.133537, 0.158935, 0.220201, 0.367928, 0.718342, 1.51635, 3.31808", \
            "0.15255, 0.165686, 0.194278, 0.254554, 0.388917, 0.722366, 1.51652, 3.31859", \
            "0.196331, 0.211716, 0.244522, 0.31231, 0.448935, 0.754332, 1.51855, 3.31863", \
            "0.25511, 0.273057, 0.311908, 0.391883, 0.548177, 0.851577, 1.56026, 3.31769" \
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
            "0.0373618, 0.0414989, 0.0505126, 0.0700264, 0.112699, 0.207339, 0.419727, 0.898344", \
            "0.039937, 0.0440907, 0.0531311, 0.0726776, 0.115381, 0.210036, 0.422433, 0.901058", \
            "0.0444716, 0.0486485, 0.0577312, 0.0773371, 0.120098, 0.214794, 0.427213, 0.905847", \
            "0.0525873, 0.0567362, 0.0658278, 0.0854952, 0.128342, 0.223104, 0.435565, 0.91422", \
            "0.0669501, 0.0713734, 0.080385, 0.0999042, 0.142794, 0.237626, 0.450144, 0.928825", \
            "0.0855669, 0.0913138, 0.103043, 0.125415, 0.168307, 0.263099, 0.475611, 0.95431", \
            "0.108488, 0.115937, 0.131223, 0.160515, 0.212638, 0.307974, 0.520248, 0.99886", \
            "0.136734, 0.146315, 0.166061, 0.204189, 0.272496, 0.386751, 0.598813, 1.07686", \
            "0.171272, 0.18359, 0.209042, 0.258326, 0.347212, 0.496861, 0.737443, 1.21395", \
            "0.214067, 0.22987, 0.262401, 0.325564, 0.440101, 0.634922, 0.949294, 1.45534" \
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
            "0.0467321, 0.051294, 0.0617598, 0.0857481, 0.140628, 0.265139, 0.546959, 1.18337", \
            "0.046666, 0.051246, 0.0617333, 0.0857392, 0.140629, 0.265199, 0.547009, 1.18347", \
            "0.0463646, 0.05106, 0.0616549, 0.0857124, 0.140626, 0.26521, 0.547008, 1.18335", \
            "0.0466859, 0.0510939, 0.0614012, 0.0856239, 0.140622, 0.265137, 0.547009, 1.18348", \
            "0.0521523, 0.0558902, 0.0648431, 0.0867284, 0.14058, 0.2652, 0.547029, 1.18348", \
            "0.0662099, 0.0699578, 0.0778025, 0.0963323, 0.14413, 0.265207, 0.546969, 1.18345", \
            "0.0880097, 0.0925221, 0.102138, 0.121853, 0.162945, 0.270668, 0.547009, 1.18315", \
            "0.120562, 0.126178, 0.138086, 0.162205, 0.208536, 0.301938, 0.552294, 1.18322", \
            "0.168755, 0.175911, 0.190986, 0.221222, 0.27842, 0.381755, 0.597573, 1.18556", \
            "0.240603, 0.249986, 0.269589, 0.308234, 0.380059, 0.507494, 0.729146, 1.24155" \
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
