/* Written by Crell from its own ngspice runs; header from the kit's Liberty. */
library ("crell_xor2__tt_125C_1v80") {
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
  cell ("crell_xor2") {
    area : 6.3802;
    cell_leakage_power : 196.477;
    leakage_power () {
      value : 193.96;
      when : "!A&!B";
    }
    leakage_power () {
      value : 67.7938;
      when : "!A&B";
    }
    leakage_power () {
      value : 67.7938;
      when : "A&!B";
    }
    leakage_power () {
      value : 456.361;
      when : "A&B";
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
      capacitance : 0.0036848;
      rise_capacitance : 0.00368789;
      fall_capacitance : 0.0036817;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : input;
      capacitance : 0.00364406;
      rise_capacitance : 0.00366534;
      fall_capacitance : 0.00362278;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("X") {
      direction : output;
      function : "!((!A&!B)|(A&B))";
      max_capacitance : 0.0950481;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("crell_delay_template") {
          index_1 ( \
            "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.001129, 0.002551, 0.005762, 0.01302, 0.0294, 0.06641, 0.15" \
          );
          values ( \
            "0.0914274, 0.0970776, 0.109715, 0.138187, 0.203067, 0.350788, 0.685978, 1.4439", \
            "0.0938418, 0.0995142, 0.112182, 0.140686, 0.205567, 0.35325, 0.688453, 1.44647", \
            "0.0981351, 0.103855, 0.116609, 0.145213, 0.210164, 0.357828, 0.692972, 1.45098", \
            "0.105407, 0.111222, 0.124164, 0.153017, 0.218151, 0.365887, 0.700988, 1.45895", \
            "0.11646, 0.122407, 0.13557, 0.164782, 0.230239, 0.378113, 0.7132, 1.47107", \
            "0.131077, 0.137158, 0.150663, 0.180268, 0.246141, 0.394249, 0.729322, 1.48717", \
            "0.150708, 0.157064, 0.170907, 0.20107, 0.267219, 0.415698, 0.750959, 1.50872", \
            "0.17741, 0.184035, 0.198274, 0.228893, 0.296149, 0.444845, 0.780317, 1.53809", \
            "0.214209, 0.22149, 0.236636, 0.268089, 0.335904, 0.486231, 0.821724, 1.57958", \
            "0.265632, 0.273889, 0.290886, 0.32463, 0.393704, 0.545225, 0.88318, 1.64057" \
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
            "0.0585589, 0.0670457, 0.0863169, 0.130076, 0.229108, 0.452705, 0.957982, 2.09815", \
            "0.0585419, 0.0670592, 0.0863436, 0.130017, 0.229142, 0.452705, 0.957992, 2.09827", \
            "0.0585453, 0.0670686, 0.0862958, 0.130006, 0.229137, 0.452597, 0.957979, 2.09831", \
            "0.0586399, 0.0670975, 0.086341, 0.129993, 0.229206, 0.452883, 0.957973, 2.09772", \
            "0.0589259, 0.0673465, 0.0864897, 0.130075, 0.22908, 0.452897, 0.957991, 2.09681", \
            "0.0577541, 0.0661682, 0.0855597, 0.129633, 0.22926, 0.45273, 0.957906, 2.09807", \
            "0.0556146, 0.063903, 0.0830758, 0.127341, 0.226808, 0.452385, 0.958016, 2.0982", \
            "0.0572543, 0.0650068, 0.0831235, 0.125693, 0.224867, 0.449658, 0.956994, 2.09832", \
            "0.0641647, 0.0712049, 0.0879104, 0.128271, 0.22473, 0.448161, 0.954432, 2.09685", \
            "0.0774135, 0.0839831, 0.0994353, 0.136821, 0.229528, 0.449765, 0.954002, 2.09411" \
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
            "0.0876931, 0.0921179, 0.102004, 0.124036, 0.173427, 0.284559, 0.535357, 1.10156", \
            "0.0899011, 0.0943322, 0.104214, 0.126243, 0.175615, 0.286722, 0.5375, 1.1037", \
            "0.0939991, 0.0984354, 0.108327, 0.130352, 0.179694, 0.290751, 0.541493, 1.1077", \
            "0.101045, 0.105506, 0.115445, 0.137493, 0.186817, 0.297793, 0.548497, 1.1146", \
            "0.111054, 0.115585, 0.125624, 0.147771, 0.197117, 0.308039, 0.558642, 1.12463", \
            "0.122815, 0.127375, 0.13748, 0.159981, 0.209441, 0.320296, 0.570757, 1.13673", \
            "0.135532, 0.140432, 0.15106, 0.173804, 0.222829, 0.333459, 0.583777, 1.14959", \
            "0.147724, 0.152856, 0.16392, 0.187413, 0.237755, 0.348021, 0.5973, 1.16294", \
            "0.158746, 0.164192, 0.175856, 0.200315, 0.251796, 0.363431, 0.612338, 1.17662", \
            "0.164143, 0.170077, 0.182719, 0.208946, 0.263068, 0.377474, 0.628337, 1.1912" \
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
            "0.0583552, 0.0643281, 0.077698, 0.107572, 0.174924, 0.326713, 0.66863, 1.4404", \
            "0.0583344, 0.0643118, 0.0776934, 0.107587, 0.174916, 0.326713, 0.668811, 1.44045", \
            "0.0583262, 0.0642952, 0.0776887, 0.10758, 0.174911, 0.326703, 0.668676, 1.44047", \
            "0.0583966, 0.0643689, 0.0777162, 0.107583, 0.174892, 0.326666, 0.668669, 1.4401", \
            "0.0590655, 0.0648944, 0.0780829, 0.107775, 0.174965, 0.326696, 0.66866, 1.44058", \
            "0.0576436, 0.0636789, 0.0770482, 0.106953, 0.174751, 0.326722, 0.668591, 1.44051", \
            "0.0560875, 0.0620376, 0.0752925, 0.105098, 0.172856, 0.325176, 0.6689, 1.4401", \
            "0.057921, 0.0638223, 0.0768454, 0.105772, 0.171474, 0.323352, 0.666639, 1.44053", \
            "0.062332, 0.0682665, 0.081213, 0.109753, 0.174242, 0.322726, 0.664826, 1.43846", \
            "0.0705309, 0.0765786, 0.0897438, 0.118365, 0.182331, 0.328485, 0.665532, 1.43648" \
          );
        }
      }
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
            "0.0238448, 0.0281859, 0.040192, 0.0713031, 0.13815, 0.287636, 0.62381, 1.38231", \
            "0.0255553, 0.0298435, 0.0417075, 0.0729685, 0.139987, 0.289601, 0.625902, 1.38437", \
            "0.0291124, 0.0332271, 0.0446732, 0.0759446, 0.143076, 0.292827, 0.629222, 1.38776", \
            "0.0341303, 0.0392033, 0.0506482, 0.0814915, 0.14856, 0.298365, 0.634849, 1.39343", \
            "0.0386203, 0.045132, 0.0598396, 0.0919016, 0.158404, 0.308014, 0.644432, 1.40301", \
            "0.0422213, 0.0503675, 0.0688189, 0.108773, 0.176167, 0.324909, 0.660763, 1.41913", \
            "0.0441668, 0.0541447, 0.0766577, 0.126337, 0.20696, 0.355356, 0.689674, 1.44708", \
            "0.0422474, 0.0546222, 0.0820608, 0.142487, 0.241958, 0.410929, 0.742018, 1.49671", \
            "0.031702, 0.0473013, 0.0813163, 0.154984, 0.275208, 0.485137, 0.838063, 1.58675", \
            "0.00397165, 0.0237158, 0.0663292, 0.157217, 0.303654, 0.558443, 0.992852, 1.75159" \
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
            "0.0370705, 0.0485032, 0.0712541, 0.119614, 0.225433, 0.452857, 0.957491, 2.0982", \
            "0.0365275, 0.048092, 0.0709902, 0.119384, 0.225251, 0.452916, 0.958058, 2.09719", \
            "0.0373291, 0.0483116, 0.0704897, 0.119075, 0.225158, 0.452841, 0.957894, 2.09816", \
            "0.0425004, 0.052697, 0.0732355, 0.118894, 0.224528, 0.452815, 0.95807, 2.09766", \
            "0.0537687, 0.0638123, 0.0824612, 0.124362, 0.224275, 0.452781, 0.958045, 2.09783", \
            "0.0635025, 0.0778008, 0.101658, 0.140595, 0.232339, 0.452321, 0.957409, 2.09796", \
            "0.0809139, 0.0968109, 0.124343, 0.172326, 0.25843, 0.460931, 0.957903, 2.0979", \
            "0.110023, 0.127532, 0.158505, 0.214103, 0.313492, 0.501814, 0.961439, 2.09811", \
            "0.157651, 0.177327, 0.211975, 0.274572, 0.392225, 0.596082, 1.01372, 2.09818", \
            "0.235416, 0.257594, 0.296854, 0.367605, 0.502683, 0.746769, 1.16168, 2.14918" \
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
            "0.0286949, 0.0330543, 0.0428345, 0.0648681, 0.114388, 0.225549, 0.476357, 1.04247", \
            "0.0308445, 0.0352453, 0.0451234, 0.0673144, 0.11699, 0.228273, 0.479091, 1.04531", \
            "0.0349166, 0.0393095, 0.0492282, 0.071551, 0.121396, 0.23283, 0.483759, 1.05", \
            "0.0424958, 0.0468918, 0.0566966, 0.0790195, 0.128996, 0.240572, 0.491618, 1.05793", \
            "0.0525294, 0.0583009, 0.0699281, 0.0924867, 0.142396, 0.254045, 0.505161, 1.07154", \
            "0.0653855, 0.0727084, 0.0874433, 0.115531, 0.166406, 0.277802, 0.528881, 1.09527", \
            "0.0826292, 0.0919127, 0.110531, 0.146111, 0.208392, 0.320254, 0.570754, 1.13682", \
            "0.106436, 0.118288, 0.142017, 0.187108, 0.265912, 0.396584, 0.645306, 1.21029", \
            "0.140334, 0.155526, 0.185893, 0.243195, 0.343152, 0.508021, 0.778925, 1.34054", \
            "0.190738, 0.210092, 0.248834, 0.321524, 0.448678, 0.656688, 0.996173, 1.57241" \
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
            "0.0240515, 0.0298807, 0.0432199, 0.0733153, 0.140706, 0.2919, 0.633223, 1.40353", \
            "0.0240268, 0.0298699, 0.0432089, 0.0733299, 0.140687, 0.291887, 0.633246, 1.404", \
            "0.0239323, 0.0297759, 0.0431788, 0.0733187, 0.140715, 0.291864, 0.633112, 1.40408", \
            "0.0266494, 0.0316331, 0.0437741, 0.0732619, 0.140698, 0.291905, 0.63314, 1.40402", \
            "0.0340048, 0.0392841, 0.0496255, 0.0757002, 0.14063, 0.291884, 0.633286, 1.40408", \
            "0.0445524, 0.0506447, 0.0633736, 0.087528, 0.145135, 0.291832, 0.633193, 1.40404", \
            "0.0621766, 0.0694285, 0.0842932, 0.11257, 0.165544, 0.296806, 0.633187, 1.40399", \
            "0.0907591, 0.0998484, 0.118168, 0.151439, 0.211111, 0.327306, 0.636279, 1.40403", \
            "0.136843, 0.148627, 0.17197, 0.212895, 0.282613, 0.405736, 0.676696, 1.40432", \
            "0.212155, 0.227534, 0.257713, 0.309487, 0.394417, 0.536896, 0.799795, 1.44672" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("crell_delay_template") {
          index_1 ( \
            "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.001129, 0.002551, 0.005762, 0.01302, 0.0294, 0.06641, 0.15" \
          );
          values ( \
            "0.0943486, 0.100398, 0.113815, 0.143533, 0.209884, 0.358865, 0.694822, 1.45335", \
            "0.0967622, 0.102821, 0.11625, 0.14598, 0.212337, 0.361299, 0.697264, 1.45577", \
            "0.101149, 0.107222, 0.120679, 0.15044, 0.216821, 0.365762, 0.701757, 1.46024", \
            "0.108803, 0.114897, 0.128409, 0.158249, 0.2247, 0.373682, 0.709664, 1.46813", \
            "0.120478, 0.126598, 0.140158, 0.170086, 0.236642, 0.385688, 0.72169, 1.48012", \
            "0.135929, 0.14211, 0.155754, 0.185769, 0.252436, 0.401569, 0.737591, 1.49605", \
            "0.156984, 0.163175, 0.176822, 0.206822, 0.273543, 0.422785, 0.758932, 1.51738", \
            "0.185309, 0.191656, 0.205537, 0.23578, 0.302583, 0.451787, 0.787956, 1.54653", \
            "0.223945, 0.230697, 0.245163, 0.276001, 0.343334, 0.493007, 0.829087, 1.58757", \
            "0.277754, 0.285244, 0.301073, 0.333567, 0.401914, 0.552757, 0.889882, 1.64818" \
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
            "0.0594086, 0.06782, 0.0869611, 0.130457, 0.229509, 0.452957, 0.957325, 2.09743", \
            "0.0594114, 0.0678256, 0.0869627, 0.130502, 0.229476, 0.452959, 0.958022, 2.09745", \
            "0.0594041, 0.067829, 0.0869851, 0.130558, 0.229448, 0.452976, 0.958025, 2.09816", \
            "0.0594373, 0.0678171, 0.0869897, 0.130521, 0.229419, 0.452986, 0.957851, 2.09826", \
            "0.0595455, 0.0679277, 0.0870397, 0.130546, 0.229518, 0.452955, 0.958024, 2.09657", \
            "0.0599614, 0.0682746, 0.087216, 0.130685, 0.229471, 0.45293, 0.958054, 2.09794", \
            "0.0609592, 0.0690348, 0.0876229, 0.130802, 0.229331, 0.45299, 0.958001, 2.09659", \
            "0.0644282, 0.072166, 0.090143, 0.132052, 0.229551, 0.452937, 0.957969, 2.09816", \
            "0.0717827, 0.0790114, 0.0959607, 0.136371, 0.232116, 0.453361, 0.958005, 2.09679", \
            "0.0847824, 0.091615, 0.107488, 0.145592, 0.238268, 0.457365, 0.959407, 2.09684" \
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
            "0.0972855, 0.10177, 0.11177, 0.133969, 0.183557, 0.29485, 0.545742, 1.11197", \
            "0.0994709, 0.103958, 0.11396, 0.136157, 0.185735, 0.297011, 0.5479, 1.11414", \
            "0.103547, 0.108039, 0.118046, 0.140242, 0.189794, 0.301025, 0.551905, 1.11816", \
            "0.110604, 0.115129, 0.125172, 0.147393, 0.196929, 0.308112, 0.558951, 1.12513", \
            "0.12036, 0.124941, 0.135078, 0.157405, 0.206979, 0.318114, 0.568869, 1.13501", \
            "0.131152, 0.135762, 0.146185, 0.16878, 0.218519, 0.329658, 0.580371, 1.14647", \
            "0.143208, 0.148122, 0.158786, 0.181628, 0.230811, 0.341967, 0.592618, 1.15866", \
            "0.154456, 0.159576, 0.170655, 0.194265, 0.244863, 0.355396, 0.605166, 1.1712", \
            "0.164241, 0.169578, 0.181086, 0.205414, 0.256966, 0.368923, 0.618216, 1.18306", \
            "0.168153, 0.173818, 0.18595, 0.211365, 0.264475, 0.378101, 0.629127, 1.19254" \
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
            "0.0582462, 0.0642537, 0.0776777, 0.107639, 0.174962, 0.326684, 0.668614, 1.44034", \
            "0.0582505, 0.0642562, 0.077681, 0.107625, 0.174935, 0.326699, 0.668608, 1.44004", \
            "0.0582384, 0.0642427, 0.0776837, 0.107644, 0.174978, 0.326706, 0.668771, 1.44035", \
            "0.0582803, 0.0642787, 0.0777025, 0.107627, 0.174983, 0.326686, 0.668679, 1.4406", \
            "0.0585545, 0.0645118, 0.0778873, 0.107756, 0.175012, 0.326604, 0.668596, 1.44039", \
            "0.0574122, 0.0634332, 0.0769264, 0.107099, 0.175125, 0.326716, 0.668685, 1.44016", \
            "0.0551051, 0.0611517, 0.0746025, 0.104851, 0.172632, 0.325253, 0.668792, 1.44039", \
            "0.0556703, 0.0616342, 0.0748598, 0.104289, 0.170703, 0.322935, 0.666723, 1.44052", \
            "0.0582016, 0.0640969, 0.0771531, 0.10618, 0.1718, 0.321684, 0.66443, 1.43781", \
            "0.0635801, 0.0693605, 0.0822261, 0.110855, 0.175651, 0.323907, 0.663328, 1.43583" \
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
            "0.0352831, 0.0405563, 0.0530999, 0.0824747, 0.148974, 0.298075, 0.634074, 1.39239", \
            "0.0368308, 0.0420939, 0.054641, 0.0840801, 0.150647, 0.299792, 0.635826, 1.39425", \
            "0.0400178, 0.0452082, 0.057672, 0.0871111, 0.153748, 0.302962, 0.639064, 1.39747", \
            "0.0464047, 0.0513555, 0.0635063, 0.0927365, 0.159319, 0.30854, 0.644647, 1.40311", \
            "0.0550171, 0.0610889, 0.0744399, 0.103133, 0.169327, 0.318272, 0.654287, 1.41263", \
            "0.0638112, 0.0713365, 0.0877275, 0.121368, 0.187283, 0.335393, 0.670804, 1.4287", \
            "0.0721756, 0.0813034, 0.101215, 0.142691, 0.219175, 0.366145, 0.699862, 1.45688", \
            "0.0794859, 0.0904507, 0.114166, 0.164112, 0.258423, 0.422182, 0.75255, 1.50672", \
            "0.083749, 0.0971317, 0.125679, 0.185013, 0.298384, 0.500974, 0.849335, 1.59704", \
            "0.0805036, 0.0971192, 0.132248, 0.203817, 0.338284, 0.582779, 1.008, 1.76298" \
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
            "0.0481059, 0.0576861, 0.079036, 0.126182, 0.228397, 0.452776, 0.957343, 2.09828", \
            "0.0477773, 0.0573871, 0.0788202, 0.126003, 0.228476, 0.45263, 0.957518, 2.09768", \
            "0.0473866, 0.0568511, 0.0783868, 0.125773, 0.228385, 0.452615, 0.957906, 2.09754", \
            "0.05038, 0.0591649, 0.0791758, 0.125154, 0.228235, 0.452675, 0.957606, 2.09764", \
            "0.0598809, 0.0678203, 0.086206, 0.128708, 0.227587, 0.452519, 0.957977, 2.09696", \
            "0.0728774, 0.0831832, 0.103474, 0.142614, 0.233812, 0.452751, 0.957979, 2.09809", \
            "0.0899264, 0.101862, 0.126357, 0.172778, 0.257994, 0.458438, 0.957859, 2.09713", \
            "0.115693, 0.129409, 0.157951, 0.21296, 0.31099, 0.494913, 0.960324, 2.09813", \
            "0.155643, 0.171727, 0.204774, 0.269008, 0.386697, 0.583883, 1.00824, 2.09722", \
            "0.219136, 0.238613, 0.277563, 0.352015, 0.489869, 0.730511, 1.14965, 2.14536" \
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
            "0.0371239, 0.0416545, 0.0516302, 0.0737175, 0.123158, 0.23427, 0.485025, 1.0511", \
            "0.0395133, 0.0441161, 0.0542289, 0.076482, 0.126073, 0.23729, 0.488066, 1.0542", \
            "0.043254, 0.0479097, 0.058147, 0.08061, 0.130405, 0.241769, 0.49267, 1.05888", \
            "0.0494139, 0.0540823, 0.0643623, 0.0869715, 0.137006, 0.24857, 0.499588, 1.06589", \
            "0.0582975, 0.0636654, 0.0748979, 0.0977678, 0.147969, 0.259759, 0.510958, 1.07733", \
            "0.0704249, 0.0768534, 0.089951, 0.115845, 0.167147, 0.279106, 0.530449, 1.09694", \
            "0.0863731, 0.094593, 0.110991, 0.141928, 0.199804, 0.313263, 0.56468, 1.13119", \
            "0.106886, 0.117656, 0.138982, 0.178353, 0.247793, 0.373165, 0.625207, 1.19152", \
            "0.134412, 0.148394, 0.176133, 0.227193, 0.315329, 0.463593, 0.732463, 1.2978", \
            "0.173817, 0.191665, 0.227237, 0.293073, 0.406721, 0.592199, 0.903812, 1.4855" \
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
            "0.0253272, 0.0311015, 0.0441753, 0.0738053, 0.140723, 0.29187, 0.633193, 1.40416", \
            "0.0253241, 0.0310862, 0.044187, 0.0738064, 0.140728, 0.291875, 0.632883, 1.4041", \
            "0.0253573, 0.0311121, 0.0441856, 0.073787, 0.140764, 0.29176, 0.633165, 1.40397", \
            "0.0263555, 0.0317626, 0.04435, 0.0738063, 0.140722, 0.291781, 0.633144, 1.40394", \
            "0.0311303, 0.0359685, 0.0473468, 0.0750011, 0.140782, 0.291779, 0.63319, 1.40391", \
            "0.0398244, 0.0449951, 0.0564569, 0.0815881, 0.143272, 0.291728, 0.633275, 1.40394", \
            "0.0556213, 0.0611772, 0.0731676, 0.0988187, 0.155191, 0.295291, 0.633215, 1.4039", \
            "0.0822509, 0.0886449, 0.102269, 0.129822, 0.186369, 0.313825, 0.636147, 1.40409", \
            "0.125256, 0.13312, 0.149468, 0.181552, 0.242288, 0.366821, 0.661484, 1.40433", \
            "0.192053, 0.202316, 0.223332, 0.263231, 0.334186, 0.465815, 0.743394, 1.43447" \
          );
        }
      }
    }
  }
}
