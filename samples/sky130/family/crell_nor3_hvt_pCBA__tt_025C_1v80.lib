/* Written by Crell from its own ngspice runs; header from the kit's Liberty. */
library ("crell_nor3_hvt_pCBA__tt_025C_1v80") {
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
  cell ("crell_nor3_hvt_pCBA") {
    area : 3.6135;
    cell_leakage_power : 0.00148914;
    leakage_power () {
      value : 0.000242531;
      when : "!A&!B&!C";
    }
    leakage_power () {
      value : 0.00279977;
      when : "!A&!B&C";
    }
    leakage_power () {
      value : 0.000276708;
      when : "!A&B&!C";
    }
    leakage_power () {
      value : 0.00271209;
      when : "!A&B&C";
    }
    leakage_power () {
      value : 0.000236151;
      when : "A&!B&!C";
    }
    leakage_power () {
      value : 0.00271379;
      when : "A&!B&C";
    }
    leakage_power () {
      value : 0.000224503;
      when : "A&B&!C";
    }
    leakage_power () {
      value : 0.00270761;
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
      capacitance : 0.00204666;
      rise_capacitance : 0.00203133;
      fall_capacitance : 0.00206199;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : input;
      capacitance : 0.00204734;
      rise_capacitance : 0.00203772;
      fall_capacitance : 0.00205697;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("C") {
      direction : input;
      capacitance : 0.00206726;
      rise_capacitance : 0.00207206;
      fall_capacitance : 0.00206247;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "!(A|B|C)";
      max_capacitance : 0.0506936;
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
            "0.116144, 0.129308, 0.158485, 0.223234, 0.36791, 0.692943, 1.42624, 3.08216", \
            "0.118164, 0.131347, 0.160689, 0.22571, 0.370738, 0.696029, 1.42955, 3.08546", \
            "0.122756, 0.135894, 0.165196, 0.230369, 0.375744, 0.701417, 1.43523, 3.09135", \
            "0.131371, 0.14441, 0.173561, 0.238664, 0.384248, 0.710333, 1.44449, 3.10083", \
            "0.145859, 0.158781, 0.187768, 0.252619, 0.398142, 0.724514, 1.45905, 3.11574", \
            "0.169121, 0.182049, 0.210892, 0.275494, 0.420727, 0.747111, 1.48205, 3.13908", \
            "0.202994, 0.217221, 0.247651, 0.312338, 0.457244, 0.783319, 1.51841, 3.17585", \
            "0.247879, 0.264242, 0.298879, 0.370441, 0.51748, 0.843271, 1.57821, 3.23585", \
            "0.30531, 0.325752, 0.3678, 0.451275, 0.615076, 0.945228, 1.68, 3.33789", \
            "0.373178, 0.400787, 0.456215, 0.561013, 0.754167, 1.11782, 1.85667, 3.51462" \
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
            "0.0866225, 0.103806, 0.142659, 0.230225, 0.427772, 0.873015, 1.87829, 4.14975", \
            "0.0866785, 0.103854, 0.142644, 0.230226, 0.427742, 0.87277, 1.87877, 4.14992", \
            "0.0867316, 0.103854, 0.142681, 0.230225, 0.427723, 0.872795, 1.87829, 4.14987", \
            "0.0867575, 0.103929, 0.142668, 0.23023, 0.427774, 0.872763, 1.87841, 4.15", \
            "0.0870718, 0.104106, 0.142763, 0.230227, 0.427764, 0.872872, 1.8783, 4.14985", \
            "0.0900825, 0.10623, 0.14358, 0.230337, 0.427758, 0.872765, 1.87866, 4.14988", \
            "0.10153, 0.116507, 0.151504, 0.234122, 0.427812, 0.872897, 1.87778, 4.14947", \
            "0.12226, 0.137931, 0.173043, 0.250542, 0.435303, 0.872992, 1.87813, 4.1488", \
            "0.159778, 0.17579, 0.211646, 0.290602, 0.465255, 0.883359, 1.87826, 4.14994", \
            "0.223078, 0.240228, 0.278375, 0.360507, 0.537728, 0.931183, 1.88846, 4.14992" \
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
            "0.0202036, 0.0230552, 0.0291989, 0.0421591, 0.0693752, 0.127553, 0.255573, 0.542118", \
            "0.0233169, 0.0261007, 0.0321546, 0.0450231, 0.0721835, 0.130332, 0.258355, 0.544902", \
            "0.0289921, 0.0316153, 0.0374597, 0.0501394, 0.0771957, 0.135317, 0.263322, 0.549861", \
            "0.0386953, 0.041502, 0.0470917, 0.0592992, 0.0860998, 0.144144, 0.272144, 0.558688", \
            "0.0515775, 0.0552053, 0.0624301, 0.0757867, 0.101914, 0.159758, 0.287715, 0.574216", \
            "0.0678918, 0.0726139, 0.0820756, 0.0996459, 0.130023, 0.187255, 0.315034, 0.601479", \
            "0.0876486, 0.0938455, 0.106333, 0.129655, 0.170069, 0.235889, 0.363042, 0.649254", \
            "0.110092, 0.11826, 0.134809, 0.16594, 0.220108, 0.308199, 0.44744, 0.733", \
            "0.132814, 0.143622, 0.16558, 0.207236, 0.280179, 0.398861, 0.583345, 0.879967", \
            "0.150221, 0.164541, 0.193746, 0.249517, 0.347781, 0.508278, 0.757065, 1.13281" \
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
            "0.0193386, 0.02278, 0.030136, 0.0456776, 0.0789692, 0.152479, 0.318408, 0.693599", \
            "0.0188759, 0.0223719, 0.0298044, 0.0454396, 0.0788265, 0.152454, 0.318337, 0.69365", \
            "0.0195074, 0.0225367, 0.02944, 0.0450443, 0.0786365, 0.152374, 0.318387, 0.693676", \
            "0.0231716, 0.0255656, 0.0313405, 0.0452542, 0.0783014, 0.152308, 0.318401, 0.693645", \
            "0.0313357, 0.0338554, 0.0388404, 0.0501004, 0.0794408, 0.152118, 0.318317, 0.693639", \
            "0.0429707, 0.0462326, 0.052689, 0.0646668, 0.0888379, 0.153919, 0.318358, 0.693665", \
            "0.0596436, 0.0639805, 0.0725019, 0.0881259, 0.115229, 0.169672, 0.319718, 0.69361", \
            "0.0838446, 0.0896953, 0.101131, 0.121869, 0.157408, 0.215532, 0.342164, 0.693811", \
            "0.119192, 0.127156, 0.142696, 0.170814, 0.21789, 0.293921, 0.415755, 0.719612", \
            "0.1713, 0.182206, 0.203632, 0.241889, 0.305678, 0.406311, 0.562756, 0.828447" \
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
            "0.0997832, 0.112934, 0.142128, 0.20685, 0.351534, 0.676541, 1.40997, 3.06585", \
            "0.101289, 0.11448, 0.143798, 0.208824, 0.353853, 0.679128, 1.41265, 3.06865", \
            "0.105155, 0.118292, 0.14758, 0.212774, 0.358143, 0.683784, 1.41761, 3.07366", \
            "0.113152, 0.126177, 0.155312, 0.220433, 0.366014, 0.692096, 1.42619, 3.08245", \
            "0.127276, 0.140215, 0.169176, 0.234039, 0.37956, 0.705936, 1.4405, 3.09716", \
            "0.150779, 0.163896, 0.192841, 0.257447, 0.402681, 0.729072, 1.46401, 3.12103", \
            "0.183941, 0.199537, 0.232387, 0.298144, 0.443161, 0.769335, 1.50444, 3.16176", \
            "0.228682, 0.24818, 0.287635, 0.364672, 0.514066, 0.840183, 1.57531, 3.23316", \
            "0.283991, 0.310177, 0.362104, 0.458291, 0.632348, 0.964423, 1.69975, 3.35772", \
            "0.356247, 0.390458, 0.458683, 0.584644, 0.80203, 1.17892, 1.91795, 3.5764" \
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
            "0.0866104, 0.103806, 0.142652, 0.230215, 0.427768, 0.873031, 1.87817, 4.14973", \
            "0.086639, 0.103819, 0.142661, 0.230224, 0.427755, 0.872857, 1.8783, 4.14987", \
            "0.0866756, 0.103849, 0.142637, 0.230229, 0.427769, 0.873008, 1.87867, 4.14999", \
            "0.086699, 0.103885, 0.142675, 0.23023, 0.427695, 0.872838, 1.87876, 4.14874", \
            "0.0873195, 0.104263, 0.142821, 0.23024, 0.42771, 0.872941, 1.87846, 4.14929", \
            "0.0933301, 0.109035, 0.145272, 0.230489, 0.427764, 0.873037, 1.87862, 4.14884", \
            "0.110939, 0.124576, 0.157377, 0.237012, 0.427945, 0.872889, 1.8787, 4.14949", \
            "0.138961, 0.15469, 0.188765, 0.26074, 0.43848, 0.872874, 1.87817, 4.1496", \
            "0.18523, 0.202804, 0.239804, 0.316656, 0.479101, 0.885125, 1.87866, 4.1496", \
            "0.249961, 0.271409, 0.315935, 0.404555, 0.577355, 0.946301, 1.88672, 4.14956" \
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
            "0.0211313, 0.0236813, 0.0291739, 0.0409301, 0.066472, 0.123001, 0.24981, 0.535555", \
            "0.0240705, 0.0266069, 0.0320894, 0.0438493, 0.0693987, 0.12593, 0.252742, 0.538491", \
            "0.0293139, 0.0317793, 0.0372018, 0.0489461, 0.0745093, 0.131053, 0.257864, 0.543617", \
            "0.0381466, 0.0408817, 0.0463139, 0.0578973, 0.0834496, 0.140003, 0.26681, 0.552566", \
            "0.0494035, 0.0530402, 0.0602804, 0.0736848, 0.0991495, 0.155675, 0.282467, 0.568194", \
            "0.0629952, 0.0678786, 0.0776302, 0.0956457, 0.126557, 0.183164, 0.309863, 0.59551", \
            "0.0786066, 0.0851798, 0.098345, 0.122712, 0.164416, 0.231479, 0.357855, 0.643315", \
            "0.0950922, 0.10392, 0.121683, 0.154719, 0.211211, 0.301548, 0.442207, 0.727028", \
            "0.109403, 0.121277, 0.145225, 0.189899, 0.266597, 0.388954, 0.576404, 0.873993", \
            "0.114662, 0.130685, 0.163031, 0.223508, 0.327509, 0.49365, 0.747043, 1.126" \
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
            "0.0168799, 0.0197766, 0.0262252, 0.0406138, 0.0731056, 0.146602, 0.312796, 0.688288", \
            "0.0166339, 0.0195901, 0.0261134, 0.0405779, 0.0730985, 0.146604, 0.312788, 0.68823", \
            "0.0169167, 0.019645, 0.0259258, 0.0404817, 0.0731001, 0.146606, 0.312796, 0.688293", \
            "0.0202737, 0.0224969, 0.0278702, 0.0410204, 0.0730454, 0.146601, 0.31278, 0.688324", \
            "0.0275857, 0.0301913, 0.0354329, 0.0462709, 0.074677, 0.146626, 0.312819, 0.688269", \
            "0.038311, 0.0417355, 0.048511, 0.0609804, 0.0849623, 0.149049, 0.312807, 0.688249", \
            "0.0541181, 0.0586918, 0.0676286, 0.0839658, 0.111856, 0.165723, 0.314645, 0.688276", \
            "0.0773168, 0.0835283, 0.0955372, 0.117216, 0.153707, 0.212689, 0.33814, 0.688439", \
            "0.111476, 0.119963, 0.136446, 0.165644, 0.214149, 0.290866, 0.413195, 0.715322", \
            "0.162223, 0.174032, 0.196738, 0.236621, 0.301699, 0.403359, 0.560702, 0.825246" \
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
            "0.0604034, 0.073634, 0.103026, 0.168034, 0.31292, 0.638038, 1.37146, 3.02745", \
            "0.0614965, 0.0747169, 0.104265, 0.169627, 0.314962, 0.640423, 1.3741, 3.03012", \
            "0.0648012, 0.0778902, 0.107397, 0.172957, 0.31876, 0.644663, 1.37858, 3.03481", \
            "0.0723298, 0.0850936, 0.114289, 0.179743, 0.325798, 0.652239, 1.38653, 3.04307", \
            "0.0874445, 0.0994928, 0.128046, 0.193027, 0.338909, 0.665688, 1.40052, 3.05741", \
            "0.113766, 0.126913, 0.153892, 0.217909, 0.363171, 0.689793, 1.42508, 3.08229", \
            "0.148103, 0.165226, 0.199132, 0.263206, 0.407316, 0.733158, 1.46828, 3.126", \
            "0.192649, 0.215038, 0.259259, 0.340312, 0.486582, 0.810765, 1.5449, 3.20245", \
            "0.251377, 0.280161, 0.337606, 0.442811, 0.623531, 0.949128, 1.68086, 3.33698", \
            "0.332986, 0.368851, 0.441072, 0.576636, 0.810753, 1.19407, 1.92182, 3.57456" \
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
            "0.0842205, 0.102194, 0.142015, 0.230124, 0.42762, 0.87289, 1.87774, 4.1481", \
            "0.0837041, 0.101885, 0.141879, 0.230119, 0.427702, 0.872892, 1.87876, 4.14992", \
            "0.082888, 0.101246, 0.141598, 0.230049, 0.427684, 0.872733, 1.87812, 4.14813", \
            "0.0811337, 0.0998812, 0.140907, 0.229985, 0.427681, 0.872954, 1.87765, 4.14993", \
            "0.0829219, 0.099747, 0.139094, 0.229547, 0.427704, 0.872759, 1.8781, 4.15", \
            "0.0931087, 0.108016, 0.143192, 0.228034, 0.427688, 0.872756, 1.87815, 4.14882", \
            "0.113403, 0.130855, 0.161639, 0.237041, 0.426565, 0.872799, 1.87776, 4.14795", \
            "0.140404, 0.159735, 0.198867, 0.271473, 0.44029, 0.872513, 1.87867, 4.1487", \
            "0.180351, 0.204122, 0.251075, 0.338294, 0.497903, 0.886909, 1.87869, 4.14858", \
            "0.23466, 0.26457, 0.323823, 0.432339, 0.620304, 0.973686, 1.88636, 4.14849" \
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
            "0.0166493, 0.0189341, 0.0239666, 0.0351079, 0.0600059, 0.116029, 0.242494, 0.528069", \
            "0.0194904, 0.0218009, 0.0268883, 0.0380856, 0.0630437, 0.119077, 0.245583, 0.531157", \
            "0.0244763, 0.0268659, 0.0319747, 0.0432285, 0.0682392, 0.124334, 0.250823, 0.536452", \
            "0.0310448, 0.0343546, 0.0406663, 0.0522046, 0.0772609, 0.133382, 0.259873, 0.54553", \
            "0.0388963, 0.043405, 0.052015, 0.0670957, 0.0930031, 0.149115, 0.275588, 0.561238", \
            "0.0476873, 0.0538738, 0.065647, 0.0861829, 0.119623, 0.176636, 0.303076, 0.588546", \
            "0.0566307, 0.0650326, 0.0811272, 0.109237, 0.154563, 0.224678, 0.35109, 0.636426", \
            "0.063786, 0.0752604, 0.0971108, 0.135414, 0.197281, 0.29194, 0.43542, 0.720122", \
            "0.0651833, 0.0807233, 0.110542, 0.162662, 0.246963, 0.375439, 0.567534, 0.867006", \
            "0.0524117, 0.0736612, 0.114184, 0.185077, 0.299627, 0.474923, 0.734421, 1.11804" \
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
            "0.0113373, 0.0141506, 0.0205326, 0.0349453, 0.0675309, 0.141062, 0.307224, 0.682715", \
            "0.0113594, 0.0141547, 0.0205344, 0.0349477, 0.0675348, 0.141095, 0.307302, 0.682549", \
            "0.0129313, 0.0152481, 0.0209354, 0.0349369, 0.0675314, 0.141063, 0.307223, 0.682557", \
            "0.0174909, 0.0196711, 0.0242311, 0.0363506, 0.0675242, 0.141092, 0.307291, 0.682596", \
            "0.0243717, 0.0271793, 0.0327011, 0.0430995, 0.0700886, 0.141096, 0.307275, 0.682711", \
            "0.0346755, 0.038348, 0.045475, 0.0584187, 0.08181, 0.144193, 0.3073, 0.68269", \
            "0.0500192, 0.0549168, 0.0643307, 0.081123, 0.109517, 0.162268, 0.309473, 0.682572", \
            "0.0728987, 0.0795032, 0.0920326, 0.114197, 0.151047, 0.210636, 0.334279, 0.682981", \
            "0.107277, 0.116203, 0.133065, 0.162799, 0.211589, 0.288643, 0.410947, 0.710321", \
            "0.159572, 0.171639, 0.194653, 0.234431, 0.299291, 0.401299, 0.558707, 0.82215" \
          );
        }
      }
    }
  }
}
