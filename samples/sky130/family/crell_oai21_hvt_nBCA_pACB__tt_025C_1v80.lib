/* Written by Crell from its own ngspice runs; header from the kit's Liberty. */
library ("crell_oai21_hvt_nBCA_pACB__tt_025C_1v80") {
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
  cell ("crell_oai21_hvt_nBCA_pACB") {
    area : 3.6135;
    cell_leakage_power : 0.00182007;
    leakage_power () {
      value : 1.19316e-05;
      when : "!A&!B&!C";
    }
    leakage_power () {
      value : 6.59829e-05;
      when : "!A&!B&C";
    }
    leakage_power () {
      value : 6.5983e-05;
      when : "!A&B&!C";
    }
    leakage_power () {
      value : 6.71082e-05;
      when : "!A&B&C";
    }
    leakage_power () {
      value : 0.000161687;
      when : "A&!B&!C";
    }
    leakage_power () {
      value : 0.00559954;
      when : "A&!B&C";
    }
    leakage_power () {
      value : 0.00307648;
      when : "A&B&!C";
    }
    leakage_power () {
      value : 0.00551186;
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
      capacitance : 0.00203579;
      rise_capacitance : 0.00206882;
      fall_capacitance : 0.00200276;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : input;
      capacitance : 0.00204823;
      rise_capacitance : 0.00203566;
      fall_capacitance : 0.00206081;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("C") {
      direction : input;
      capacitance : 0.00206657;
      rise_capacitance : 0.00206867;
      fall_capacitance : 0.00206447;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "!(A&(B|C))";
      max_capacitance : 0.0781178;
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
            "0.0438431, 0.048094, 0.0575376, 0.0784737, 0.125143, 0.229705, 0.46527, 0.996841", \
            "0.0467822, 0.0510575, 0.0605495, 0.0815494, 0.128286, 0.232904, 0.468499, 1.00007", \
            "0.0521124, 0.0564076, 0.0659394, 0.087012, 0.133842, 0.238535, 0.474179, 1.00578", \
            "0.0617649, 0.0660582, 0.0756, 0.0967179, 0.143633, 0.248428, 0.484143, 1.01574", \
            "0.0791798, 0.0834063, 0.0928908, 0.113965, 0.1609, 0.265788, 0.501592, 1.03334", \
            "0.105986, 0.111485, 0.122773, 0.144554, 0.191361, 0.296225, 0.532112, 1.06393", \
            "0.141882, 0.149364, 0.164653, 0.193727, 0.245047, 0.349685, 0.585518, 1.11732", \
            "0.189241, 0.199487, 0.220431, 0.260179, 0.329503, 0.443619, 0.679073, 1.21073", \
            "0.251233, 0.265104, 0.293623, 0.348084, 0.443162, 0.596121, 0.843139, 1.37423", \
            "0.333216, 0.351614, 0.389691, 0.463316, 0.593414, 0.803118, 1.12264, 1.66051" \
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
            "0.0483453, 0.0547274, 0.068987, 0.10014, 0.167871, 0.318, 0.656859, 1.42228", \
            "0.0483464, 0.0547265, 0.0689833, 0.100141, 0.167857, 0.317993, 0.656824, 1.42226", \
            "0.0483278, 0.054718, 0.0689817, 0.100146, 0.167862, 0.318026, 0.656878, 1.4223", \
            "0.0488128, 0.0549327, 0.0689391, 0.100147, 0.167856, 0.31801, 0.656873, 1.42226", \
            "0.0540233, 0.0594011, 0.0718732, 0.100814, 0.167864, 0.318028, 0.656863, 1.42222", \
            "0.0697273, 0.0735655, 0.0837588, 0.108731, 0.169647, 0.317974, 0.656824, 1.42216", \
            "0.0978411, 0.102523, 0.11256, 0.133009, 0.184552, 0.320012, 0.656832, 1.42225", \
            "0.137789, 0.143862, 0.156506, 0.181536, 0.227857, 0.343047, 0.657393, 1.4222", \
            "0.192756, 0.201115, 0.218588, 0.251797, 0.310653, 0.414367, 0.686046, 1.42221", \
            "0.266666, 0.278421, 0.303106, 0.349623, 0.429947, 0.560468, 0.795925, 1.44863" \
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
            "0.0426525, 0.0467533, 0.0556874, 0.0750507, 0.117522, 0.211936, 0.424039, 0.902198", \
            "0.0454427, 0.0495625, 0.0585342, 0.0779527, 0.120475, 0.214926, 0.427049, 0.905236", \
            "0.0501141, 0.0542534, 0.0632547, 0.0827349, 0.125335, 0.219841, 0.432005, 0.910204", \
            "0.0576668, 0.061785, 0.0707977, 0.0903383, 0.13303, 0.227628, 0.439842, 0.918076", \
            "0.0700141, 0.074339, 0.0834638, 0.102999, 0.145817, 0.240547, 0.452859, 0.931136", \
            "0.0873454, 0.0924163, 0.102983, 0.124381, 0.167754, 0.262732, 0.475226, 0.95361", \
            "0.10973, 0.116224, 0.129537, 0.15542, 0.204488, 0.301132, 0.514024, 0.992644", \
            "0.135917, 0.144617, 0.162374, 0.196297, 0.257204, 0.366185, 0.581368, 1.06058", \
            "0.163308, 0.175135, 0.199272, 0.245178, 0.326001, 0.461137, 0.697398, 1.17857", \
            "0.186798, 0.202914, 0.235842, 0.298377, 0.407946, 0.586823, 0.874358, 1.38273" \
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
            "0.0302941, 0.0351281, 0.0459942, 0.0704612, 0.12572, 0.25049, 0.532277, 1.16889", \
            "0.0302817, 0.03512, 0.0459992, 0.0704626, 0.125717, 0.250478, 0.532198, 1.16888", \
            "0.0302295, 0.035086, 0.0459824, 0.0704577, 0.125716, 0.250484, 0.532229, 1.1689", \
            "0.0304421, 0.0351616, 0.0459012, 0.070432, 0.125711, 0.250469, 0.532352, 1.16888", \
            "0.0336967, 0.0379406, 0.0479078, 0.0711983, 0.125687, 0.250464, 0.532388, 1.16887", \
            "0.0420153, 0.0463194, 0.0558321, 0.0768085, 0.127966, 0.250447, 0.532204, 1.16871", \
            "0.0564284, 0.0611872, 0.0714247, 0.0928624, 0.139358, 0.254132, 0.532344, 1.16886", \
            "0.0796133, 0.0848472, 0.0969788, 0.121094, 0.169173, 0.273202, 0.536289, 1.1689", \
            "0.116526, 0.123057, 0.136722, 0.16533, 0.220283, 0.326209, 0.563963, 1.17101", \
            "0.172666, 0.180658, 0.197803, 0.232092, 0.299248, 0.418784, 0.651651, 1.20587" \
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
            "0.0654568, 0.0741403, 0.0933189, 0.135787, 0.230667, 0.443784, 0.924806, 2.0108", \
            "0.0679556, 0.0767139, 0.096057, 0.138783, 0.233921, 0.447257, 0.928366, 2.01453", \
            "0.0727451, 0.081511, 0.100937, 0.143897, 0.239353, 0.452989, 0.934224, 2.02053", \
            "0.0813576, 0.090019, 0.109409, 0.152456, 0.248229, 0.462216, 0.943767, 2.03012", \
            "0.0959028, 0.104463, 0.123648, 0.166566, 0.262473, 0.476806, 0.958724, 2.04534", \
            "0.11823, 0.127909, 0.147924, 0.190613, 0.286415, 0.500981, 0.983261, 2.07011", \
            "0.148485, 0.160203, 0.184255, 0.231929, 0.327932, 0.542572, 1.02529, 2.11264", \
            "0.187845, 0.203368, 0.234159, 0.292149, 0.399965, 0.615223, 1.09829, 2.18624", \
            "0.236281, 0.25759, 0.299364, 0.375212, 0.507153, 0.742132, 1.22576, 2.31429", \
            "0.299524, 0.327886, 0.383789, 0.48536, 0.656612, 0.940976, 1.44828, 2.53811" \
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
            "0.0533197, 0.064773, 0.0906086, 0.14886, 0.28037, 0.576938, 1.24725, 2.76084", \
            "0.0533534, 0.0647705, 0.0906055, 0.148871, 0.280391, 0.577176, 1.24727, 2.76139", \
            "0.0533617, 0.0647859, 0.090608, 0.148872, 0.280417, 0.577032, 1.24733, 2.76128", \
            "0.053458, 0.0648412, 0.0906186, 0.148866, 0.280393, 0.57712, 1.2474, 2.76132", \
            "0.0554104, 0.066051, 0.0909073, 0.148873, 0.28041, 0.577007, 1.24744, 2.76112", \
            "0.0637439, 0.073249, 0.0960404, 0.150536, 0.280415, 0.577039, 1.24744, 2.76123", \
            "0.0805235, 0.0904073, 0.112113, 0.161236, 0.283494, 0.577141, 1.24719, 2.76134", \
            "0.108326, 0.11889, 0.141958, 0.191123, 0.301818, 0.580291, 1.24742, 2.76137", \
            "0.15152, 0.163937, 0.190249, 0.243801, 0.353953, 0.607437, 1.24872, 2.7609", \
            "0.212718, 0.228001, 0.260564, 0.324565, 0.446826, 0.691567, 1.28249, 2.76117" \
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
            "0.0340187, 0.038067, 0.0469149, 0.0661781, 0.108561, 0.202921, 0.414995, 0.893156", \
            "0.0364382, 0.040498, 0.0493662, 0.0686511, 0.111055, 0.205426, 0.417505, 0.895668", \
            "0.0408764, 0.0449536, 0.0538514, 0.0731799, 0.115621, 0.210018, 0.422116, 0.90028", \
            "0.0490358, 0.0530474, 0.0619312, 0.0812953, 0.123787, 0.218221, 0.430347, 0.908514", \
            "0.0627547, 0.0673383, 0.0766011, 0.0957434, 0.138248, 0.232716, 0.44486, 0.923047", \
            "0.0797818, 0.0858146, 0.0979701, 0.120938, 0.163804, 0.258206, 0.470321, 0.9485", \
            "0.0998797, 0.107856, 0.12394, 0.154314, 0.207582, 0.303055, 0.514946, 0.99303", \
            "0.122217, 0.132737, 0.154073, 0.194458, 0.265092, 0.381244, 0.59337, 1.07099", \
            "0.144507, 0.15835, 0.18656, 0.240146, 0.334199, 0.488161, 0.731406, 1.20776", \
            "0.161802, 0.179979, 0.217101, 0.287887, 0.412841, 0.617874, 0.939203, 1.44812" \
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
            "0.0304352, 0.0352394, 0.0460604, 0.0704828, 0.125709, 0.250445, 0.532391, 1.16871", \
            "0.0303754, 0.0352012, 0.0460496, 0.0704787, 0.125704, 0.250471, 0.53222, 1.16891", \
            "0.0300373, 0.0349975, 0.0459781, 0.0704692, 0.125709, 0.250482, 0.532371, 1.16847", \
            "0.0309853, 0.0355069, 0.0459397, 0.0703859, 0.125718, 0.250456, 0.532365, 1.16845", \
            "0.0373246, 0.0411592, 0.0501533, 0.072045, 0.125655, 0.250419, 0.532184, 1.16868", \
            "0.0487393, 0.0535448, 0.0632816, 0.0824368, 0.129841, 0.250467, 0.532172, 1.16843", \
            "0.0661136, 0.0721431, 0.0841828, 0.106951, 0.14966, 0.256653, 0.532358, 1.16853", \
            "0.0915726, 0.0995054, 0.115153, 0.143819, 0.194545, 0.288973, 0.537762, 1.1687", \
            "0.128084, 0.138702, 0.159587, 0.197402, 0.2617, 0.369384, 0.584867, 1.17109", \
            "0.180486, 0.194894, 0.223181, 0.273768, 0.35851, 0.494616, 0.719629, 1.22784" \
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
            "0.0483151, 0.0571343, 0.0765096, 0.119138, 0.214134, 0.4273, 0.908386, 1.9943", \
            "0.0500456, 0.0589321, 0.078512, 0.121464, 0.216745, 0.430174, 0.911356, 1.99745", \
            "0.0538754, 0.0627321, 0.0823724, 0.125616, 0.221296, 0.435064, 0.916386, 2.00268", \
            "0.0618209, 0.0705433, 0.0900241, 0.133328, 0.22936, 0.443492, 0.925175, 2.01153", \
            "0.0774262, 0.0856663, 0.10475, 0.147747, 0.243904, 0.458483, 0.940505, 2.02721", \
            "0.0999256, 0.110833, 0.132139, 0.174464, 0.270187, 0.484892, 0.967327, 2.05423", \
            "0.129279, 0.143712, 0.171817, 0.222377, 0.31762, 0.531816, 1.01449, 2.10168", \
            "0.16722, 0.186391, 0.223636, 0.290497, 0.402423, 0.615443, 1.09752, 2.18491", \
            "0.217454, 0.242185, 0.290996, 0.379368, 0.52733, 0.763889, 1.24411, 2.33071", \
            "0.28702, 0.318137, 0.38017, 0.495226, 0.690701, 1.00089, 1.50306, 2.58717" \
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
            "0.0532285, 0.0646807, 0.0905684, 0.148849, 0.280308, 0.577014, 1.24707, 2.76068", \
            "0.0531773, 0.0646843, 0.0905763, 0.148858, 0.280391, 0.577075, 1.24709, 2.761", \
            "0.0529922, 0.0645886, 0.0905457, 0.14887, 0.280388, 0.577172, 1.24725, 2.76048", \
            "0.0527932, 0.0641716, 0.0903974, 0.148862, 0.280408, 0.576909, 1.24742, 2.76095", \
            "0.0577019, 0.067476, 0.0911104, 0.148733, 0.280411, 0.576931, 1.247, 2.76131", \
            "0.0724078, 0.0804049, 0.100338, 0.151408, 0.280379, 0.577125, 1.2474, 2.76086", \
            "0.0921252, 0.103277, 0.125867, 0.169308, 0.284493, 0.577072, 1.24725, 2.76065", \
            "0.121282, 0.135316, 0.162813, 0.213521, 0.313333, 0.580303, 1.24749, 2.7611", \
            "0.161227, 0.179742, 0.215501, 0.27963, 0.38981, 0.621092, 1.24804, 2.76071", \
            "0.216068, 0.239864, 0.286807, 0.371362, 0.512145, 0.744382, 1.29455, 2.761" \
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
            "0.025164, 0.0289543, 0.0373469, 0.0559655, 0.0976501, 0.191405, 0.403049, 0.880927", \
            "0.0276213, 0.031474, 0.0399601, 0.0586808, 0.10045, 0.194264, 0.40592, 0.883804", \
            "0.0320278, 0.0359111, 0.0444858, 0.0633363, 0.105228, 0.199121, 0.41084, 0.888773", \
            "0.039763, 0.0439564, 0.0524826, 0.0714397, 0.113464, 0.207478, 0.419256, 0.897206", \
            "0.0494477, 0.0550499, 0.0659549, 0.0857664, 0.127873, 0.221977, 0.433839, 0.911877", \
            "0.0606467, 0.0681669, 0.0827019, 0.108787, 0.153287, 0.247391, 0.459291, 0.937333", \
            "0.0727482, 0.0827803, 0.102267, 0.137149, 0.194972, 0.292075, 0.50381, 0.981803", \
            "0.0844332, 0.0977731, 0.123768, 0.170208, 0.247324, 0.369012, 0.582058, 1.05971", \
            "0.0926125, 0.110246, 0.144682, 0.206558, 0.309541, 0.471219, 0.72001, 1.19622", \
            "0.0909156, 0.114263, 0.159805, 0.241693, 0.378439, 0.593958, 0.92345, 1.43655" \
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
            "0.0210067, 0.0258161, 0.0366683, 0.061146, 0.116406, 0.241133, 0.522777, 1.15878", \
            "0.0209598, 0.0257916, 0.0366685, 0.0611578, 0.116409, 0.241056, 0.522713, 1.15875", \
            "0.0210566, 0.0257125, 0.0366217, 0.0611455, 0.116424, 0.241072, 0.522726, 1.15887", \
            "0.0241121, 0.0280299, 0.0376176, 0.06108, 0.116409, 0.241143, 0.52282, 1.15879", \
            "0.0315129, 0.035747, 0.0440519, 0.0642771, 0.116482, 0.241056, 0.522789, 1.1591", \
            "0.0427525, 0.0477871, 0.057946, 0.0771197, 0.122178, 0.241048, 0.522831, 1.15884", \
            "0.059644, 0.0661515, 0.0787895, 0.101977, 0.144374, 0.248562, 0.522719, 1.1587", \
            "0.0841312, 0.0926772, 0.109279, 0.13888, 0.189867, 0.28319, 0.529291, 1.15887", \
            "0.11994, 0.131231, 0.153068, 0.192023, 0.257145, 0.364807, 0.577954, 1.1613", \
            "0.173179, 0.188223, 0.216958, 0.26834, 0.353712, 0.489911, 0.715223, 1.22033" \
          );
        }
      }
    }
  }
}
