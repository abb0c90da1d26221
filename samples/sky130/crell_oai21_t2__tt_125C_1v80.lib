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
      value : 0.032572;
      when : "!A&!B&!C";
    }
    leakage_power () {
      value : 0.039132;
      when : "!A&!B&C";
    }
    leakage_power () {
      value : 0.0391321;
      when : "!A&B&!C";
    }
    leakage_power () {
      value : 0.039132;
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
      capacitance : 0.00223255;
      rise_capacitance : 0.00223298;
      fall_capacitance : 0.00223211;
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
            "0.0179106, 0.0210413, 0.0278608, 0.0427368, 0.0757084, 0.149485, 0.31507, 0.68691", \
            "0.0201127, 0.0231974, 0.0299966, 0.0449107, 0.0779688, 0.151792, 0.317412, 0.689261", \
            "0.024102, 0.0272378, 0.0339125, 0.0487974, 0.08188, 0.155757, 0.321417, 0.693304", \
            "0.02813, 0.0324734, 0.0407739, 0.0557965, 0.0888038, 0.162689, 0.328362, 0.700262", \
            "0.0317726, 0.0374027, 0.0483165, 0.067615, 0.101189, 0.174937, 0.340546, 0.712436", \
            "0.0343983, 0.0414211, 0.0553597, 0.0806895, 0.122715, 0.196688, 0.362017, 0.733735", \
            "0.0349917, 0.0435347, 0.0607215, 0.0928982, 0.148111, 0.235465, 0.400015, 0.771196", \
            "0.0312061, 0.041446, 0.0623523, 0.102077, 0.172493, 0.287616, 0.46749, 0.83741", \
            "0.0183748, 0.0303896, 0.0555122, 0.104104, 0.19148, 0.339623, 0.573915, 0.954693", \
            "-0.0139895, 7.79207e-05, 0.0300494, 0.0893788, 0.197263, 0.382647, 0.687777, 1.1585" \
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
            "0.0292762, 0.0335734, 0.0438186, 0.0662931, 0.116107, 0.228176, 0.481318, 1.0532", \
            "0.0323913, 0.0359861, 0.0447936, 0.0663083, 0.116141, 0.228176, 0.481318, 1.05292", \
            "0.0399941, 0.0427677, 0.0500482, 0.0686839, 0.116151, 0.22808, 0.481248, 1.05323", \
            "0.0543758, 0.057214, 0.06274, 0.0781514, 0.119784, 0.228161, 0.481144, 1.0528", \
            "0.0723187, 0.0760117, 0.084044, 0.100141, 0.135104, 0.232002, 0.481316, 1.05308", \
            "0.0973453, 0.101913, 0.112148, 0.133126, 0.171477, 0.254677, 0.483378, 1.05322", \
            "0.133986, 0.139343, 0.151639, 0.178114, 0.228333, 0.313478, 0.513328, 1.05296", \
            "0.189126, 0.19543, 0.21006, 0.242021, 0.305659, 0.417127, 0.60472, 1.08432", \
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
            "0.0211064, 0.0269123, 0.0400529, 0.0696926, 0.136659, 0.287734, 0.629051, 1.39975", \
            "0.0211089, 0.0269215, 0.0400553, 0.0697188, 0.136665, 0.287743, 0.629012, 1.39985", \
            "0.0211547, 0.0269477, 0.0400705, 0.0697137, 0.136633, 0.287641, 0.629035, 1.39988", \
            "0.0220984, 0.0275269, 0.0402222, 0.0697236, 0.136694, 0.287743, 0.629118, 1.39981", \
            "0.0267662, 0.0318054, 0.0431802, 0.0708183, 0.136629, 0.287685, 0.628919, 1.39972", \
            "0.0352792, 0.040565, 0.0521769, 0.0774324, 0.139134, 0.287743, 0.629031, 1.39995", \
            "0.050855, 0.056605, 0.0687662, 0.0944596, 0.150912, 0.29102, 0.629075, 1.39959", \
            "0.0773423, 0.0839085, 0.0975474, 0.125066, 0.181755, 0.309415, 0.631872, 1.39988", \
            "0.120567, 0.128217, 0.144211, 0.175783, 0.236683, 0.362111, 0.65699, 1.40026", \
            "0.186434, 0.196101, 0.216284, 0.255171, 0.326583, 0.460111, 0.738844, 1.43046" \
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
            "0.0586179, 0.0647863, 0.0783912, 0.108362, 0.174973, 0.324107, 0.660084, 1.41824", \
            "0.060438, 0.0666389, 0.0802912, 0.110313, 0.176973, 0.326134, 0.662105, 1.42026", \
            "0.0632311, 0.0694683, 0.0831832, 0.113292, 0.180028, 0.329236, 0.665273, 1.42343", \
            "0.0673444, 0.0736026, 0.087372, 0.117582, 0.184435, 0.333763, 0.669849, 1.42804", \
            "0.0734988, 0.0802373, 0.0940921, 0.124302, 0.191262, 0.340708, 0.67689, 1.43513", \
            "0.0788869, 0.0866533, 0.102977, 0.136003, 0.203023, 0.352426, 0.688685, 1.44696", \
            "0.0841927, 0.0931237, 0.111951, 0.150016, 0.224153, 0.373563, 0.709448, 1.46752", \
            "0.089687, 0.0999883, 0.121638, 0.165388, 0.250724, 0.412549, 0.746992, 1.50407", \
            "0.0924371, 0.10469, 0.130277, 0.181287, 0.279773, 0.465883, 0.815782, 1.56991", \
            "0.0859798, 0.100951, 0.132039, 0.19332, 0.309089, 0.524464, 0.924443, 1.68972" \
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
            "0.0528243, 0.0613603, 0.0807005, 0.124516, 0.22364, 0.447328, 0.952329, 2.09265", \
            "0.0528336, 0.0613633, 0.0806583, 0.124513, 0.223598, 0.447365, 0.952249, 2.09175", \
            "0.0528408, 0.0613735, 0.0807161, 0.124524, 0.223723, 0.447133, 0.952299, 2.09185", \
            "0.0534508, 0.0616355, 0.0808008, 0.124561, 0.223697, 0.447442, 0.952517, 2.0927", \
            "0.0591646, 0.0666674, 0.0843745, 0.125728, 0.223543, 0.447295, 0.952527, 2.0917", \
            "0.0729021, 0.080437, 0.0964566, 0.134358, 0.226764, 0.447278, 0.952321, 2.09227", \
            "0.0921001, 0.100494, 0.118598, 0.157079, 0.241927, 0.451312, 0.952489, 2.09266", \
            "0.118556, 0.128207, 0.1489, 0.192084, 0.280626, 0.475034, 0.955254, 2.09178", \
            "0.156984, 0.167893, 0.191582, 0.24085, 0.34057, 0.537638, 0.987216, 2.09227", \
            "0.215004, 0.227892, 0.255237, 0.311626, 0.424562, 0.646449, 1.08516, 2.1292" \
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
            "0.0368499, 0.0427488, 0.0560416, 0.0858569, 0.15304, 0.304356, 0.646138, 1.41734", \
            "0.0368424, 0.0427566, 0.0560324, 0.0858537, 0.15299, 0.304426, 0.646019, 1.41728", \
            "0.0368182, 0.0427352, 0.056026, 0.0858557, 0.153024, 0.304433, 0.646074, 1.41734", \
            "0.0369123, 0.0427418, 0.0559953, 0.0858465, 0.153004, 0.304336, 0.646156, 1.41704", \
            "0.039697, 0.0451436, 0.0576268, 0.0863638, 0.153021, 0.304389, 0.64619, 1.41736", \
            "0.0481056, 0.0533792, 0.0650349, 0.0914007, 0.154766, 0.304429, 0.64604, 1.41734", \
            "0.0638266, 0.0693506, 0.081336, 0.107207, 0.164986, 0.307174, 0.646144, 1.41731", \
            "0.0912834, 0.0973871, 0.110422, 0.137467, 0.194461, 0.324115, 0.648433, 1.41733", \
            "0.136125, 0.143377, 0.15856, 0.18887, 0.249092, 0.374854, 0.672821, 1.41785", \
            "0.2054, 0.214863, 0.23409, 0.271044, 0.339799, 0.472184, 0.751914, 1.4469" \
          );
        }
      }
    }
  }
}
