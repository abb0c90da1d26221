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
    cell_leakage_power : 94.5804;
    leakage_power () {
      value : 0.0325719;
      when : "!A&!B&!C";
    }
    leakage_power () {
      value : 0.0391319;
      when : "!A&!B&C";
    }
    leakage_power () {
      value : 0.0391319;
      when : "!A&B&!C";
    }
    leakage_power () {
      value : 0.0391319;
      when : "!A&B&C";
    }
    leakage_power () {
      value : 0.101386;
      when : "A&!B&!C";
    }
    leakage_power () {
      value : 258.294;
      when : "A&!B&C";
    }
    leakage_power () {
      value : 321.825;
      when : "A&B&!C";
    }
    leakage_power () {
      value : 176.273;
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
      capacitance : 0.00223336;
      rise_capacitance : 0.00223298;
      fall_capacitance : 0.00223373;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : input;
      capacitance : 0.00218868;
      rise_capacitance : 0.00220868;
      fall_capacitance : 0.00216868;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("C") {
      direction : input;
      capacitance : 0.00218302;
      rise_capacitance : 0.00219633;
      fall_capacitance : 0.00216972;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "!(A&(B|C))";
      max_capacitance : 0.0970604;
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
            "0.0179106, 0.0210413, 0.0278608, 0.0427368, 0.0757084, 0.149485, 0.31507, 0.686934", \
            "0.0201127, 0.0231974, 0.0299966, 0.0449107, 0.0779688, 0.151792, 0.317412, 0.689265", \
            "0.024102, 0.0272378, 0.0339125, 0.0487974, 0.08188, 0.155757, 0.321417, 0.693304", \
            "0.02813, 0.0324734, 0.0407739, 0.0557965, 0.0888038, 0.162689, 0.32837, 0.700262", \
            "0.0317726, 0.0374027, 0.0483165, 0.067615, 0.101195, 0.174937, 0.340547, 0.712436", \
            "0.0343983, 0.0414211, 0.0553597, 0.0806895, 0.122715, 0.196688, 0.362018, 0.733743", \
            "0.0349917, 0.0435347, 0.0607215, 0.0928982, 0.148111, 0.235466, 0.400015, 0.771203", \
            "0.0312073, 0.041446, 0.0623523, 0.102077, 0.172493, 0.28762, 0.46749, 0.837432", \
            "0.0183748, 0.0303896, 0.0555122, 0.104105, 0.19148, 0.339623, 0.573915, 0.954699", \
            "-0.0139841, 9.07548e-05, 0.0300799, 0.0893791, 0.197263, 0.382653, 0.687777, 1.1585" \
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
            "0.0289331, 0.0335592, 0.043819, 0.0662971, 0.116149, 0.228181, 0.481317, 1.05323", \
            "0.0292762, 0.0335734, 0.0438186, 0.0662931, 0.116107, 0.228176, 0.481318, 1.05323", \
            "0.0323913, 0.0359861, 0.0447936, 0.0663083, 0.116141, 0.228176, 0.481319, 1.05323", \
            "0.0399941, 0.0427677, 0.0500482, 0.0686839, 0.116151, 0.22808, 0.481248, 1.05323", \
            "0.0543758, 0.057214, 0.06274, 0.0781514, 0.119784, 0.228172, 0.48131, 1.05322", \
            "0.0723187, 0.0760117, 0.084044, 0.100141, 0.135104, 0.232002, 0.481316, 1.05321", \
            "0.0973453, 0.101913, 0.112148, 0.133126, 0.171477, 0.254677, 0.483378, 1.05323", \
            "0.133999, 0.139343, 0.151651, 0.178115, 0.228333, 0.313478, 0.513328, 1.05296", \
            "0.189128, 0.195452, 0.210107, 0.242021, 0.305677, 0.417127, 0.604851, 1.08441", \
            "0.273, 0.280722, 0.298512, 0.337331, 0.415094, 0.557914, 0.792622, 1.21847" \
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
            "0.0398838, 0.0447709, 0.0553819, 0.0783172, 0.128551, 0.240247, 0.491348, 1.05768", \
            "0.0419524, 0.0468498, 0.0574992, 0.0805211, 0.13087, 0.242662, 0.4938, 1.06019", \
            "0.0459344, 0.0508264, 0.0614862, 0.0845659, 0.135036, 0.246948, 0.498184, 1.06461", \
            "0.0534707, 0.0582961, 0.0688975, 0.0919594, 0.142494, 0.254516, 0.505867, 1.07236", \
            "0.0674505, 0.0724799, 0.0827412, 0.105499, 0.155903, 0.267955, 0.519379, 1.08593", \
            "0.0864037, 0.0926582, 0.105533, 0.130421, 0.180178, 0.291876, 0.543176, 1.1097", \
            "0.112431, 0.120135, 0.136047, 0.167099, 0.224048, 0.334731, 0.585285, 1.15147", \
            "0.149286, 0.158824, 0.178519, 0.217001, 0.287995, 0.411994, 0.660305, 1.22509", \
            "0.202954, 0.214769, 0.239176, 0.287015, 0.375229, 0.530035, 0.794729, 1.35587", \
            "0.283592, 0.298134, 0.328376, 0.387799, 0.497579, 0.690117, 1.01754, 1.58889" \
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
            "0.0368877, 0.0427734, 0.0560446, 0.0858525, 0.153007, 0.304438, 0.6459, 1.41683", \
            "0.03686, 0.0427671, 0.0560406, 0.0858563, 0.15304, 0.304386, 0.646193, 1.41734", \
            "0.0366005, 0.0426266, 0.0559959, 0.0858526, 0.152988, 0.304388, 0.646131, 1.41744", \
            "0.0368899, 0.0425797, 0.0556462, 0.0858011, 0.153, 0.304377, 0.646061, 1.41725", \
            "0.0424611, 0.0474382, 0.0590086, 0.0865709, 0.152991, 0.304429, 0.646134, 1.41721", \
            "0.0540976, 0.0598683, 0.0715299, 0.0955385, 0.155508, 0.30441, 0.645873, 1.41721", \
            "0.0720512, 0.0787648, 0.0924304, 0.119148, 0.172481, 0.307876, 0.645938, 1.41721", \
            "0.101151, 0.109264, 0.12551, 0.156524, 0.21495, 0.33496, 0.648484, 1.41719", \
            "0.147177, 0.157406, 0.177582, 0.215066, 0.283068, 0.408299, 0.685689, 1.41724", \
            "0.219881, 0.233045, 0.258784, 0.305964, 0.388467, 0.53379, 0.802934, 1.45818" \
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
            "0.0459314, 0.0521426, 0.0658079, 0.0958349, 0.162481, 0.311633, 0.647593, 1.40562", \
            "0.0469778, 0.0532338, 0.0669715, 0.0970948, 0.163823, 0.313024, 0.649005, 1.40706", \
            "0.0494081, 0.0556743, 0.0694483, 0.0996445, 0.166475, 0.315756, 0.651772, 1.40983", \
            "0.0546405, 0.0608377, 0.0745246, 0.104645, 0.171468, 0.320781, 0.656827, 1.41494", \
            "0.0639779, 0.0707735, 0.0845569, 0.114327, 0.180809, 0.329943, 0.665901, 1.42395", \
            "0.0743985, 0.0826518, 0.0996011, 0.132561, 0.198342, 0.346659, 0.682147, 1.43997", \
            "0.0850874, 0.0950699, 0.115729, 0.15621, 0.230669, 0.377519, 0.711503, 1.4683", \
            "0.0957778, 0.107588, 0.132208, 0.181192, 0.273016, 0.434355, 0.76512, 1.51941", \
            "0.10532, 0.119426, 0.148679, 0.206752, 0.317591, 0.517132, 0.86359, 1.61193", \
            "0.110351, 0.12753, 0.162848, 0.232184, 0.363498, 0.605257, 1.02694, 1.78121" \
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
            "0.0527985, 0.0612937, 0.0806922, 0.124487, 0.223698, 0.447215, 0.952374, 2.09184", \
            "0.0527596, 0.0612863, 0.0806761, 0.124511, 0.223722, 0.447129, 0.952541, 2.09223", \
            "0.0524925, 0.0611882, 0.0806496, 0.124504, 0.223713, 0.447432, 0.952472, 2.09098", \
            "0.0539356, 0.0619405, 0.0805656, 0.124455, 0.223566, 0.447351, 0.952436, 2.09222", \
            "0.0618604, 0.0690039, 0.0858063, 0.125993, 0.223658, 0.447309, 0.952519, 2.09134", \
            "0.0753135, 0.0844501, 0.101404, 0.137718, 0.227172, 0.447431, 0.952447, 2.09272", \
            "0.0909882, 0.101934, 0.124179, 0.16649, 0.247959, 0.451172, 0.952397, 2.0923", \
            "0.113973, 0.126848, 0.153498, 0.204863, 0.297778, 0.483743, 0.954324, 2.09273", \
            "0.148955, 0.164231, 0.195521, 0.256439, 0.369777, 0.56754, 0.997772, 2.09268", \
            "0.20333, 0.221608, 0.258915, 0.330403, 0.464832, 0.706662, 1.132, 2.13561" \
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
            "0.0363041, 0.0409315, 0.0510309, 0.0732266, 0.122703, 0.233829, 0.484573, 1.05073", \
            "0.0386835, 0.0433819, 0.053626, 0.0760027, 0.125649, 0.236874, 0.487667, 1.05386", \
            "0.0425691, 0.0473171, 0.0576991, 0.0803125, 0.130181, 0.24156, 0.492452, 1.05868", \
            "0.0488997, 0.0536811, 0.0641128, 0.0868948, 0.137023, 0.248639, 0.499645, 1.06597", \
            "0.0577259, 0.0632718, 0.0747622, 0.0978534, 0.14817, 0.260025, 0.511233, 1.07763", \
            "0.0695167, 0.0762529, 0.0897659, 0.116056, 0.167529, 0.279562, 0.530969, 1.09746", \
            "0.0845068, 0.0932683, 0.110415, 0.142097, 0.20035, 0.31391, 0.565381, 1.13195", \
            "0.103079, 0.114716, 0.137249, 0.177854, 0.248104, 0.373821, 0.625952, 1.19237", \
            "0.127584, 0.142726, 0.172098, 0.224906, 0.314265, 0.463618, 0.732953, 1.29855", \
            "0.163328, 0.182392, 0.219658, 0.287303, 0.402374, 0.58989, 0.903147, 1.48569" \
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
            "0.0211064, 0.0269199, 0.0400614, 0.0697148, 0.136691, 0.287777, 0.629051, 1.3999", \
            "0.0211183, 0.0269215, 0.0400592, 0.0697188, 0.136665, 0.287743, 0.62904, 1.39994", \
            "0.0211978, 0.0269579, 0.0400705, 0.0697201, 0.136691, 0.287721, 0.629073, 1.39989", \
            "0.0225194, 0.0278426, 0.0403382, 0.0697362, 0.136694, 0.287743, 0.629118, 1.3999", \
            "0.027642, 0.0326399, 0.043735, 0.0710956, 0.136672, 0.28776, 0.62905, 1.39988", \
            "0.0367148, 0.0418324, 0.0531999, 0.078096, 0.139381, 0.287743, 0.629039, 1.39995", \
            "0.0528071, 0.0583796, 0.0702425, 0.0955542, 0.151477, 0.291218, 0.629075, 1.39986", \
            "0.0794702, 0.0858715, 0.0992716, 0.126429, 0.18271, 0.309847, 0.631872, 1.39988", \
            "0.121965, 0.129627, 0.145617, 0.177115, 0.237845, 0.362746, 0.657394, 1.40091", \
            "0.186714, 0.196437, 0.21678, 0.255938, 0.327486, 0.460894, 0.739416, 1.43061" \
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
            "0.0586179, 0.0647863, 0.0783912, 0.108362, 0.174973, 0.324107, 0.660088, 1.41824", \
            "0.060438, 0.0666389, 0.0802912, 0.110313, 0.176973, 0.326134, 0.662123, 1.42028", \
            "0.0632311, 0.0694683, 0.0831832, 0.113292, 0.180028, 0.329239, 0.665273, 1.42344", \
            "0.0673444, 0.0736026, 0.087372, 0.117582, 0.184435, 0.333763, 0.669863, 1.42805", \
            "0.0734988, 0.0802373, 0.0940921, 0.124302, 0.191262, 0.340708, 0.67689, 1.43514", \
            "0.0788869, 0.0866533, 0.102977, 0.136003, 0.203023, 0.352426, 0.688685, 1.44697", \
            "0.0841927, 0.0931237, 0.111951, 0.150016, 0.224153, 0.37357, 0.709448, 1.46752", \
            "0.0896872, 0.0999886, 0.121638, 0.165388, 0.250724, 0.412549, 0.74702, 1.50409", \
            "0.0924457, 0.104698, 0.130285, 0.181291, 0.279777, 0.465893, 0.81583, 1.56994", \
            "0.0859928, 0.100951, 0.132039, 0.193327, 0.309089, 0.524481, 0.924464, 1.68975" \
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
            "0.0528243, 0.0613603, 0.0807005, 0.124537, 0.223641, 0.447355, 0.952413, 2.09265", \
            "0.0528336, 0.0613658, 0.0807046, 0.124515, 0.223701, 0.4474, 0.952496, 2.0927", \
            "0.0528494, 0.0613749, 0.0807161, 0.124524, 0.223724, 0.447437, 0.952451, 2.09274", \
            "0.0534936, 0.0616766, 0.0808008, 0.124561, 0.223727, 0.447442, 0.952517, 2.0927", \
            "0.0592401, 0.0667316, 0.0843745, 0.125746, 0.223558, 0.447416, 0.952527, 2.09271", \
            "0.0729326, 0.080437, 0.0964806, 0.134374, 0.226764, 0.447368, 0.952471, 2.09227", \
            "0.0921316, 0.100526, 0.118693, 0.157209, 0.241927, 0.451331, 0.952507, 2.09266", \
            "0.118575, 0.128207, 0.1489, 0.192142, 0.280633, 0.475034, 0.955378, 2.09264", \
            "0.156984, 0.167912, 0.191594, 0.24085, 0.340651, 0.537647, 0.987513, 2.0927", \
            "0.215025, 0.227897, 0.255422, 0.311742, 0.424562, 0.64671, 1.08516, 2.1292" \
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
            "0.0492994, 0.0540379, 0.0644078, 0.0870494, 0.137025, 0.248568, 0.499577, 1.06588", \
            "0.0517167, 0.0564751, 0.0668768, 0.0895543, 0.139565, 0.251106, 0.502138, 1.06845", \
            "0.0558171, 0.0606097, 0.0710673, 0.0938208, 0.143899, 0.255496, 0.506547, 1.07287", \
            "0.0624007, 0.0672166, 0.0777327, 0.100583, 0.150774, 0.26245, 0.513568, 1.0799", \
            "0.0732905, 0.0783237, 0.0889108, 0.111805, 0.162108, 0.27389, 0.525066, 1.09144", \
            "0.0887768, 0.0945068, 0.106559, 0.131162, 0.181737, 0.293605, 0.544858, 1.1113", \
            "0.11014, 0.117149, 0.131606, 0.160152, 0.215725, 0.328245, 0.579451, 1.14585", \
            "0.138541, 0.14753, 0.165911, 0.201313, 0.266624, 0.389022, 0.640322, 1.20636", \
            "0.177681, 0.189093, 0.212534, 0.257656, 0.33901, 0.481997, 0.747777, 1.31292", \
            "0.235487, 0.249625, 0.278864, 0.335659, 0.438722, 0.615389, 0.921037, 1.50067" \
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
            "0.0368542, 0.0427488, 0.0560416, 0.0858569, 0.15304, 0.304356, 0.646138, 1.41734", \
            "0.0368425, 0.0427566, 0.0560385, 0.0858543, 0.15299, 0.304426, 0.646071, 1.41734", \
            "0.0368182, 0.0427352, 0.056026, 0.0858557, 0.153024, 0.304439, 0.646189, 1.41734", \
            "0.037074, 0.0428416, 0.056021, 0.0858465, 0.153018, 0.304336, 0.646156, 1.41738", \
            "0.0402594, 0.0456173, 0.0579784, 0.086555, 0.153021, 0.30439, 0.64619, 1.41736", \
            "0.0491408, 0.0543414, 0.0658666, 0.0919087, 0.155024, 0.304429, 0.646167, 1.41734", \
            "0.0653498, 0.0707775, 0.0825667, 0.108182, 0.1655, 0.307271, 0.646144, 1.41742", \
            "0.0930024, 0.0990397, 0.111922, 0.138703, 0.195368, 0.324462, 0.64867, 1.41739", \
            "0.137375, 0.144653, 0.159856, 0.190068, 0.250105, 0.375567, 0.673092, 1.41821", \
            "0.205811, 0.215302, 0.234592, 0.271697, 0.340646, 0.472813, 0.752413, 1.44714" \
          );
        }
      }
    }
  }
}
