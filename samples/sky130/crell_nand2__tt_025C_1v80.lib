/* Written by Crell from its own ngspice runs; header from the kit's Liberty. */
library ("crell_nand2__tt_025C_1v80") {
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
  cell ("crell_nand2") {
    area : 2.409;
    cell_leakage_power : 1.34554;
    leakage_power () {
      value : 9.06299e-06;
      when : "!A&!B";
    }
    leakage_power () {
      value : 8.08437e-05;
      when : "!A&B";
    }
    leakage_power () {
      value : 6.35719e-05;
      when : "A&!B";
    }
    leakage_power () {
      value : 5.382;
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
      capacitance : 0.00215974;
      rise_capacitance : 0.00215917;
      fall_capacitance : 0.0021603;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : input;
      capacitance : 0.00211654;
      rise_capacitance : 0.00214058;
      fall_capacitance : 0.00209249;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "!(A&B)";
      max_capacitance : 0.15;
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
            "0.0176711, 0.0210132, 0.0282498, 0.0439965, 0.0788767, 0.157047, 0.333429, 0.7315", \
            "0.0201666, 0.0234605, 0.0306988, 0.046538, 0.0815238, 0.159776, 0.336138, 0.734256", \
            "0.0248292, 0.0280915, 0.0352257, 0.0510518, 0.0861449, 0.164499, 0.340935, 0.739143", \
            "0.0303275, 0.0349451, 0.0434978, 0.0592154, 0.0943028, 0.172742, 0.349276, 0.747495", \
            "0.0363595, 0.0425922, 0.0541598, 0.0737638, 0.10883, 0.187264, 0.363803, 0.762035", \
            "0.0423046, 0.0506051, 0.0661573, 0.0927403, 0.134825, 0.21289, 0.389344, 0.787606", \
            "0.0475911, 0.0582352, 0.0785742, 0.114187, 0.171235, 0.258378, 0.43427, 0.832345", \
            "0.0511848, 0.0644876, 0.0902783, 0.136661, 0.213206, 0.330189, 0.513685, 0.910888", \
            "0.0506235, 0.0672426, 0.0994953, 0.158223, 0.258275, 0.415852, 0.650374, 1.04918", \
            "0.0411259, 0.0617717, 0.10206, 0.175564, 0.302696, 0.510404, 0.827653, 1.29321" \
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
            "0.015103, 0.0195989, 0.0297592, 0.0527168, 0.104626, 0.221737, 0.486207, 1.08413", \
            "0.015161, 0.0195956, 0.0297553, 0.0527321, 0.104587, 0.221762, 0.486147, 1.08416", \
            "0.0176664, 0.0211833, 0.0301655, 0.0527085, 0.104593, 0.221722, 0.486293, 1.08404", \
            "0.0243595, 0.0271318, 0.0342909, 0.0539311, 0.104595, 0.221762, 0.486387, 1.08396", \
            "0.033095, 0.0373845, 0.0455255, 0.061381, 0.106321, 0.221702, 0.486204, 1.08354", \
            "0.0453473, 0.0512488, 0.0620873, 0.0806216, 0.118072, 0.223085, 0.486241, 1.08379", \
            "0.0620592, 0.0700493, 0.0849828, 0.110079, 0.149841, 0.239219, 0.486335, 1.08401", \
            "0.086306, 0.0963722, 0.116011, 0.150534, 0.204325, 0.289274, 0.504949, 1.08398", \
            "0.123504, 0.135728, 0.160147, 0.205334, 0.279326, 0.389865, 0.578911, 1.09786", \
            "0.183004, 0.197621, 0.227074, 0.283123, 0.38095, 0.53278, 0.754667, 1.19693" \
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
            "0.022093, 0.0259842, 0.0345103, 0.053251, 0.0950106, 0.188796, 0.400421, 0.8783", \
            "0.0242413, 0.0281687, 0.0367887, 0.0556701, 0.0975549, 0.19142, 0.403112, 0.881005", \
            "0.0285076, 0.032403, 0.0410438, 0.0600421, 0.102086, 0.196076, 0.407828, 0.885789", \
            "0.0355292, 0.0401408, 0.0489723, 0.0679476, 0.110111, 0.204239, 0.416102, 0.894082", \
            "0.0441567, 0.0502218, 0.0618053, 0.0823079, 0.124388, 0.21861, 0.430556, 0.908624", \
            "0.054955, 0.0627998, 0.0779298, 0.104769, 0.149918, 0.243962, 0.455931, 0.934035", \
            "0.0688651, 0.0788777, 0.0982977, 0.133171, 0.191473, 0.288851, 0.500489, 0.978497", \
            "0.0871456, 0.0998939, 0.124612, 0.169245, 0.244905, 0.366317, 0.579043, 1.05646", \
            "0.111564, 0.127768, 0.159183, 0.215867, 0.312676, 0.470545, 0.718187, 1.19366", \
            "0.145169, 0.16553, 0.20526, 0.27726, 0.400265, 0.602629, 0.925073, 1.43558" \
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
            "0.0167411, 0.0215471, 0.0323965, 0.0568439, 0.112133, 0.236819, 0.518349, 1.15442", \
            "0.0167112, 0.0215323, 0.0323846, 0.0568467, 0.112115, 0.236747, 0.518383, 1.15446", \
            "0.0173633, 0.0217588, 0.0323557, 0.0568634, 0.11211, 0.236811, 0.518389, 1.15462", \
            "0.0215182, 0.0251096, 0.0341132, 0.0569481, 0.112128, 0.236733, 0.518431, 1.15445", \
            "0.0281772, 0.0328045, 0.041641, 0.0610049, 0.112327, 0.23682, 0.518352, 1.15443", \
            "0.038027, 0.0437071, 0.0546993, 0.0747755, 0.118805, 0.23677, 0.518365, 1.15447", \
            "0.0529268, 0.0599728, 0.0735854, 0.0983798, 0.141648, 0.245, 0.518384, 1.15439", \
            "0.0759839, 0.0847329, 0.101565, 0.132217, 0.185476, 0.279768, 0.525348, 1.15449", \
            "0.112031, 0.12299, 0.144095, 0.182076, 0.24812, 0.359533, 0.574059, 1.15748", \
            "0.16965, 0.183258, 0.209823, 0.257458, 0.339344, 0.477548, 0.708295, 1.21528" \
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
            "0.0242846, 0.0275715, 0.0347582, 0.0505068, 0.0854663, 0.163755, 0.340188, 0.738298", \
            "0.0267343, 0.0300444, 0.0372717, 0.0530764, 0.088088, 0.166413, 0.342847, 0.740973", \
            "0.0313218, 0.0346169, 0.0418523, 0.0576938, 0.0927583, 0.171128, 0.34759, 0.745753", \
            "0.0393505, 0.042984, 0.0501816, 0.065965, 0.101031, 0.179435, 0.355925, 0.754097", \
            "0.0491868, 0.054037, 0.0635478, 0.0807909, 0.115718, 0.194058, 0.370547, 0.768696", \
            "0.0601894, 0.066687, 0.0794868, 0.102725, 0.141792, 0.219853, 0.39619, 0.794314", \
            "0.0715905, 0.0801147, 0.0971087, 0.128376, 0.181013, 0.26546, 0.441282, 0.839092", \
            "0.0826186, 0.0934324, 0.115291, 0.156429, 0.227241, 0.339215, 0.520822, 0.917786", \
            "0.0919557, 0.105414, 0.132819, 0.185181, 0.278129, 0.429048, 0.658359, 1.05625", \
            "0.0965986, 0.113334, 0.147396, 0.212689, 0.330729, 0.529747, 0.839498, 1.30027" \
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
            "0.0212225, 0.0256843, 0.0358091, 0.0587113, 0.110645, 0.227876, 0.492515, 1.09011", \
            "0.0211838, 0.0256737, 0.0358096, 0.0587049, 0.110633, 0.227749, 0.492306, 1.09037", \
            "0.0218565, 0.0260009, 0.0357762, 0.0587243, 0.110604, 0.227865, 0.492306, 1.08998", \
            "0.0263236, 0.0298041, 0.0382514, 0.059249, 0.11067, 0.227809, 0.49236, 1.0903", \
            "0.0358161, 0.0398044, 0.0473268, 0.0650903, 0.111744, 0.227844, 0.492316, 1.09037", \
            "0.0488878, 0.0542585, 0.0644261, 0.0823859, 0.121956, 0.228831, 0.492304, 1.0903", \
            "0.0666179, 0.0740598, 0.0880917, 0.112185, 0.151804, 0.243751, 0.492468, 1.09037", \
            "0.0904344, 0.100458, 0.119689, 0.153185, 0.20615, 0.291884, 0.509701, 1.09042", \
            "0.123868, 0.136834, 0.16237, 0.20786, 0.281264, 0.391486, 0.581819, 1.10333", \
            "0.173829, 0.190463, 0.222668, 0.281855, 0.381509, 0.533768, 0.75595, 1.20172" \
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
            "0.0282979, 0.0321317, 0.0405704, 0.0592224, 0.100916, 0.194666, 0.406291, 0.884172", \
            "0.0307547, 0.0346407, 0.0431797, 0.0619575, 0.10376, 0.197581, 0.40924, 0.887126", \
            "0.0348975, 0.0388066, 0.0474135, 0.0663263, 0.108278, 0.202194, 0.413926, 0.891817", \
            "0.0416245, 0.0457862, 0.0544635, 0.0734673, 0.11558, 0.209648, 0.421455, 0.899413", \
            "0.0508382, 0.0558006, 0.0658718, 0.0857845, 0.12807, 0.222336, 0.43428, 0.912381", \
            "0.0626933, 0.0691252, 0.0817207, 0.105274, 0.149792, 0.244358, 0.456541, 0.934777", \
            "0.0771514, 0.0857352, 0.102349, 0.132323, 0.184845, 0.282664, 0.495269, 0.973731", \
            "0.0946791, 0.106207, 0.128331, 0.167738, 0.234169, 0.346954, 0.562689, 1.04164", \
            "0.116741, 0.132019, 0.161288, 0.213179, 0.299746, 0.439921, 0.679209, 1.15991", \
            "0.147334, 0.166899, 0.204662, 0.27213, 0.385007, 0.565992, 0.856231, 1.36538" \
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
            "0.0167673, 0.0215557, 0.032401, 0.0568632, 0.112125, 0.236805, 0.518545, 1.15463", \
            "0.0167785, 0.0215592, 0.0324005, 0.0568627, 0.112123, 0.236767, 0.518486, 1.1545", \
            "0.0169752, 0.0216453, 0.0324079, 0.0568631, 0.112133, 0.236769, 0.518514, 1.15481", \
            "0.0191089, 0.0232763, 0.0332429, 0.0569154, 0.112118, 0.236805, 0.518515, 1.15448", \
            "0.024245, 0.0283998, 0.0374641, 0.0591341, 0.112281, 0.236802, 0.518421, 1.15485", \
            "0.0328708, 0.037378, 0.0469816, 0.0674581, 0.116044, 0.2368, 0.518387, 1.15472", \
            "0.0467387, 0.0519228, 0.0626755, 0.0845222, 0.130177, 0.241797, 0.518416, 1.15459", \
            "0.0689011, 0.0749631, 0.0874402, 0.112141, 0.160781, 0.263287, 0.523183, 1.15476", \
            "0.103709, 0.110892, 0.125878, 0.155148, 0.210219, 0.317292, 0.553073, 1.15725", \
            "0.15665, 0.165536, 0.184269, 0.220557, 0.28662, 0.40636, 0.641319, 1.19333" \
          );
        }
      }
    }
  }
}
