/* Written by Crell from its own ngspice runs; header from the kit's Liberty. */
library ("crell_nand3_hvt_nCBA__tt_025C_1v80") {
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
  lu_table_template ("crell_delay_template_10x9_200fF") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
    );
    index_2 ( \
      "0.0005, 0.001057, 0.002236, 0.004729, 0.01, 0.02115, 0.04472, 0.09457, 0.2" \
    );
  }
  cell ("crell_nand3_hvt_nCBA") {
    area : 3.869;
    cell_leakage_power : 0.00108869;
    leakage_power () {
      value : 7.80364e-06;
      when : "!A&!B&!C";
    }
    leakage_power () {
      value : 1.21798e-05;
      when : "!A&!B&C";
    }
    leakage_power () {
      value : 1.24313e-05;
      when : "!A&B&!C";
    }
    leakage_power () {
      value : 6.49646e-05;
      when : "!A&B&C";
    }
    leakage_power () {
      value : 1.04597e-05;
      when : "A&!B&!C";
    }
    leakage_power () {
      value : 6.5283e-05;
      when : "A&!B&C";
    }
    leakage_power () {
      value : 0.000137082;
      when : "A&B&!C";
    }
    leakage_power () {
      value : 0.00839931;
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
      capacitance : 0.00202121;
      rise_capacitance : 0.00204803;
      fall_capacitance : 0.00199438;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : input;
      capacitance : 0.00202634;
      rise_capacitance : 0.00205022;
      fall_capacitance : 0.00200247;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("C") {
      direction : input;
      capacitance : 0.00258299;
      rise_capacitance : 0.00257884;
      fall_capacitance : 0.00258715;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "!(A&B&C)";
      max_capacitance : 0.150663;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("crell_delay_template_10x9_200fF") {
          index_1 ( \
            "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.001057, 0.002236, 0.004729, 0.01, 0.02115, 0.04472, 0.09457, 0.2" \
          );
          values ( \
            "0.0494105, 0.053302, 0.0613772, 0.0780326, 0.112459, 0.184206, 0.334748, 0.652134, 1.32261", \
            "0.0524413, 0.0563465, 0.0644421, 0.0811179, 0.115572, 0.187339, 0.337893, 0.655293, 1.32579", \
            "0.0578805, 0.0618019, 0.0699289, 0.0866492, 0.121147, 0.192957, 0.343533, 0.660947, 1.33147", \
            "0.0675896, 0.0715316, 0.0796794, 0.096443, 0.131, 0.202869, 0.353492, 0.670935, 1.34143", \
            "0.0849451, 0.0888516, 0.096984, 0.113762, 0.148358, 0.220284, 0.370961, 0.688449, 1.35896", \
            "0.113958, 0.118537, 0.127511, 0.144369, 0.178904, 0.250829, 0.401538, 0.71906, 1.38962", \
            "0.153421, 0.159571, 0.171601, 0.193881, 0.232612, 0.304418, 0.455053, 0.772559, 1.44311", \
            "0.205798, 0.214152, 0.230527, 0.260835, 0.313242, 0.398159, 0.548844, 0.866139, 1.53659", \
            "0.274454, 0.285768, 0.308024, 0.349435, 0.421196, 0.536675, 0.713091, 1.02998, 1.70003", \
            "0.364659, 0.379756, 0.409549, 0.465502, 0.56341, 0.721849, 0.961904, 1.3168, 1.98596" \
          );
        }
        rise_transition ("crell_delay_template_10x9_200fF") {
          index_1 ( \
            "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.001057, 0.002236, 0.004729, 0.01, 0.02115, 0.04472, 0.09457, 0.2" \
          );
          values ( \
            "0.044446, 0.0496244, 0.0605524, 0.0835199, 0.131924, 0.234327, 0.450397, 0.907424, 1.87344", \
            "0.044444, 0.0496176, 0.0605516, 0.0835119, 0.131955, 0.234328, 0.450365, 0.907217, 1.87328", \
            "0.0444346, 0.0496286, 0.060548, 0.0835203, 0.13197, 0.234309, 0.450467, 0.907368, 1.87347", \
            "0.044229, 0.0495066, 0.0605111, 0.083504, 0.131971, 0.234324, 0.450547, 0.907314, 1.87333", \
            "0.0470306, 0.0517137, 0.0618011, 0.0837582, 0.13193, 0.234311, 0.450481, 0.907318, 1.87344", \
            "0.0587281, 0.0626731, 0.0711613, 0.0903514, 0.134158, 0.234334, 0.450445, 0.907461, 1.87329", \
            "0.0802993, 0.0853085, 0.0949802, 0.112917, 0.149798, 0.239408, 0.450409, 0.907395, 1.87346", \
            "0.111998, 0.11877, 0.131512, 0.154573, 0.193746, 0.26905, 0.45821, 0.907346, 1.87337", \
            "0.156711, 0.166142, 0.183953, 0.215237, 0.266652, 0.348078, 0.507329, 0.915192, 1.87344", \
            "0.217626, 0.230556, 0.255661, 0.299938, 0.370806, 0.47913, 0.642391, 0.988771, 1.87784" \
          );
        }
        cell_fall ("crell_delay_template_10x9_200fF") {
          index_1 ( \
            "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.001057, 0.002236, 0.004729, 0.01, 0.02115, 0.04472, 0.09457, 0.2" \
          );
          values ( \
            "0.0494435, 0.0535546, 0.0621528, 0.0801163, 0.117815, 0.197283, 0.365076, 0.719849, 1.47011", \
            "0.0519946, 0.0561513, 0.0648193, 0.082877, 0.120658, 0.200188, 0.368022, 0.722814, 1.47309", \
            "0.0561265, 0.060323, 0.0690707, 0.0872393, 0.125142, 0.204767, 0.37266, 0.727479, 1.47775", \
            "0.0628304, 0.067049, 0.0758473, 0.0941247, 0.132175, 0.211935, 0.379924, 0.7348, 1.4851", \
            "0.0736074, 0.0780368, 0.0869849, 0.105325, 0.143509, 0.223445, 0.391562, 0.746524, 1.4969", \
            "0.0886376, 0.0936648, 0.103773, 0.123688, 0.1625, 0.242605, 0.410924, 0.766013, 1.51647", \
            "0.108319, 0.114594, 0.126865, 0.150081, 0.193455, 0.275572, 0.444148, 0.799458, 1.55006", \
            "0.130734, 0.139217, 0.155564, 0.185369, 0.237494, 0.329794, 0.501868, 0.857576, 1.60841", \
            "0.15179, 0.163621, 0.186247, 0.226887, 0.295312, 0.407156, 0.598936, 0.958702, 1.71004", \
            "0.164106, 0.180812, 0.212538, 0.268946, 0.362442, 0.509277, 0.739441, 1.13269, 1.88698" \
          );
        }
        fall_transition ("crell_delay_template_10x9_200fF") {
          index_1 ( \
            "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.001057, 0.002236, 0.004729, 0.01, 0.02115, 0.04472, 0.09457, 0.2" \
          );
          values ( \
            "0.0336852, 0.0389456, 0.050076, 0.0736185, 0.123336, 0.228377, 0.450399, 0.920034, 1.91331", \
            "0.033684, 0.0389477, 0.0500821, 0.0736154, 0.123316, 0.22837, 0.45048, 0.919863, 1.91325", \
            "0.0337117, 0.0389599, 0.0500754, 0.073618, 0.123348, 0.228374, 0.450513, 0.920103, 1.91331", \
            "0.0341009, 0.0392172, 0.0501788, 0.0736246, 0.123331, 0.228347, 0.450473, 0.919702, 1.91326", \
            "0.0370555, 0.0417604, 0.0520638, 0.0744784, 0.123381, 0.228336, 0.450408, 0.920097, 1.91324", \
            "0.0445338, 0.0491656, 0.0589526, 0.0795505, 0.125914, 0.228444, 0.450351, 0.92013, 1.91327", \
            "0.0582586, 0.0629598, 0.0728448, 0.0934224, 0.136331, 0.233221, 0.450526, 0.920102, 1.91332", \
            "0.0814444, 0.0866506, 0.0974451, 0.118869, 0.162026, 0.252109, 0.457778, 0.919881, 1.9127", \
            "0.117957, 0.124187, 0.136758, 0.161105, 0.207337, 0.298081, 0.488198, 0.928874, 1.91314", \
            "0.175019, 0.18247, 0.197584, 0.226931, 0.280728, 0.378502, 0.568317, 0.974817, 1.92111" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("crell_delay_template_10x9_200fF") {
          index_1 ( \
            "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.001057, 0.002236, 0.004729, 0.01, 0.02115, 0.04472, 0.09457, 0.2" \
          );
          values ( \
            "0.0427635, 0.0465102, 0.0543234, 0.0705901, 0.104536, 0.175798, 0.325905, 0.642959, 1.31324", \
            "0.0457385, 0.0495116, 0.0573783, 0.0737129, 0.107735, 0.179058, 0.329207, 0.646297, 1.31661", \
            "0.0510239, 0.0548237, 0.0627424, 0.0791631, 0.113293, 0.184709, 0.334923, 0.65204, 1.32234", \
            "0.0605511, 0.0643613, 0.0723061, 0.0887884, 0.123026, 0.194572, 0.34488, 0.662073, 1.33246", \
            "0.0777964, 0.0815425, 0.0894412, 0.105902, 0.140184, 0.211847, 0.362284, 0.679568, 1.34998", \
            "0.103713, 0.108751, 0.118504, 0.136336, 0.17052, 0.24218, 0.392721, 0.710123, 1.3806", \
            "0.138392, 0.145248, 0.158501, 0.182602, 0.223547, 0.29555, 0.446032, 0.763489, 1.43405", \
            "0.183976, 0.193367, 0.211545, 0.244554, 0.300296, 0.388491, 0.53958, 0.856871, 1.52744", \
            "0.243398, 0.25612, 0.280869, 0.326092, 0.402636, 0.522994, 0.703436, 1.02044, 1.69066", \
            "0.321601, 0.338466, 0.371474, 0.432441, 0.536949, 0.702327, 0.948311, 1.30699, 1.97628" \
          );
        }
        rise_transition ("crell_delay_template_10x9_200fF") {
          index_1 ( \
            "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.001057, 0.002236, 0.004729, 0.01, 0.02115, 0.04472, 0.09457, 0.2" \
          );
          values ( \
            "0.0371356, 0.0422858, 0.0531595, 0.0761015, 0.124541, 0.226857, 0.442937, 0.89974, 1.86551", \
            "0.0371353, 0.0422859, 0.0531595, 0.0760954, 0.124534, 0.226817, 0.44291, 0.899657, 1.86524", \
            "0.0371248, 0.0422849, 0.0531579, 0.0760905, 0.124545, 0.226828, 0.442944, 0.899721, 1.86519", \
            "0.0373813, 0.0423408, 0.0531538, 0.0760837, 0.124542, 0.226849, 0.442938, 0.899664, 1.8654", \
            "0.0420472, 0.0463587, 0.0558312, 0.0769594, 0.124537, 0.226818, 0.442937, 0.899624, 1.86508", \
            "0.0556771, 0.0597677, 0.0676438, 0.0854903, 0.127834, 0.226853, 0.442918, 0.899721, 1.86508", \
            "0.0770623, 0.0823303, 0.0923279, 0.110493, 0.14573, 0.233276, 0.442978, 0.899715, 1.86516", \
            "0.108064, 0.115125, 0.128629, 0.15223, 0.19155, 0.2651, 0.451404, 0.89972, 1.86542", \
            "0.151171, 0.161045, 0.179798, 0.212271, 0.264546, 0.346137, 0.502964, 0.908284, 1.86529", \
            "0.209811, 0.223601, 0.249945, 0.295861, 0.368196, 0.477323, 0.641399, 0.983619, 1.86984" \
          );
        }
        cell_fall ("crell_delay_template_10x9_200fF") {
          index_1 ( \
            "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.001057, 0.002236, 0.004729, 0.01, 0.02115, 0.04472, 0.09457, 0.2" \
          );
          values ( \
            "0.0439834, 0.0480945, 0.0566899, 0.0746555, 0.112352, 0.191818, 0.359612, 0.714391, 1.46464", \
            "0.0463535, 0.0505089, 0.0591774, 0.0772345, 0.115016, 0.194544, 0.362376, 0.71716, 1.46742", \
            "0.0506588, 0.0548564, 0.0636029, 0.0817709, 0.119674, 0.199296, 0.367187, 0.722016, 1.4723", \
            "0.0582001, 0.0624229, 0.0712212, 0.0894969, 0.127547, 0.207305, 0.375291, 0.730171, 1.48048", \
            "0.0706921, 0.0753798, 0.0845628, 0.102962, 0.141173, 0.221125, 0.389251, 0.744212, 1.49457", \
            "0.087458, 0.0933325, 0.104705, 0.125872, 0.164998, 0.245218, 0.413602, 0.768728, 1.51915", \
            "0.107585, 0.115462, 0.130531, 0.15773, 0.204555, 0.28721, 0.456018, 0.81145, 1.56209", \
            "0.1293, 0.140057, 0.160533, 0.197102, 0.258343, 0.357447, 0.529852, 0.885934, 1.63693", \
            "0.149376, 0.164128, 0.192103, 0.241802, 0.324201, 0.453825, 0.655953, 1.01546, 1.76736", \
            "0.16283, 0.182873, 0.22079, 0.288028, 0.399245, 0.572863, 0.834981, 1.2399, 1.99419" \
          );
        }
        fall_transition ("crell_delay_template_10x9_200fF") {
          index_1 ( \
            "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.001057, 0.002236, 0.004729, 0.01, 0.02115, 0.04472, 0.09457, 0.2" \
          );
          values ( \
            "0.0336826, 0.0389405, 0.050082, 0.0736211, 0.123324, 0.22835, 0.450297, 0.920018, 1.91311", \
            "0.0336836, 0.0389444, 0.0500828, 0.0736174, 0.123335, 0.228354, 0.450463, 0.920125, 1.91298", \
            "0.0337184, 0.0389654, 0.0500833, 0.0736224, 0.123314, 0.22842, 0.450424, 0.920129, 1.91331", \
            "0.0344842, 0.039451, 0.0502468, 0.073632, 0.123341, 0.228362, 0.450476, 0.920036, 1.91324", \
            "0.0392804, 0.04363, 0.0532766, 0.0749397, 0.123373, 0.228403, 0.450456, 0.920104, 1.91325", \
            "0.0502646, 0.0547936, 0.0640572, 0.0827998, 0.126843, 0.22838, 0.450488, 0.919964, 1.91317", \
            "0.0677324, 0.0729441, 0.0832517, 0.103308, 0.142476, 0.234503, 0.450449, 0.920058, 1.91325", \
            "0.0943683, 0.100662, 0.113029, 0.136499, 0.179439, 0.262206, 0.458528, 0.919926, 1.91328", \
            "0.133818, 0.141631, 0.157234, 0.186048, 0.237348, 0.327161, 0.502294, 0.927894, 1.91329", \
            "0.192056, 0.201907, 0.221407, 0.258161, 0.322744, 0.430298, 0.615518, 0.992605, 1.91842" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("crell_delay_template_10x9_200fF") {
          index_1 ( \
            "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.001057, 0.002236, 0.004729, 0.01, 0.02115, 0.04472, 0.09457, 0.2" \
          );
          values ( \
            "0.0305494, 0.0345389, 0.0427003, 0.0593253, 0.0935443, 0.164983, 0.315162, 0.632209, 1.30322", \
            "0.0332575, 0.0372448, 0.0454712, 0.0622757, 0.0966924, 0.168237, 0.318639, 0.636249, 1.30638", \
            "0.038364, 0.0423248, 0.0505289, 0.0674105, 0.102018, 0.173915, 0.324401, 0.641926, 1.31237", \
            "0.0479041, 0.0517534, 0.059825, 0.0766535, 0.111417, 0.183555, 0.334406, 0.652107, 1.32232", \
            "0.0628401, 0.0677368, 0.0768372, 0.0934266, 0.128141, 0.20042, 0.351311, 0.669119, 1.33985", \
            "0.082607, 0.0892395, 0.101513, 0.122633, 0.158005, 0.230284, 0.381636, 0.699857, 1.37104", \
            "0.108699, 0.117791, 0.134585, 0.163303, 0.209147, 0.283046, 0.434293, 0.752686, 1.42467", \
            "0.143085, 0.15537, 0.178227, 0.217539, 0.280157, 0.37446, 0.527413, 0.84512, 1.51792", \
            "0.18931, 0.205599, 0.236023, 0.289325, 0.374846, 0.503465, 0.690351, 1.00879, 1.67957", \
            "0.253831, 0.274804, 0.314442, 0.384564, 0.499914, 0.676046, 0.930273, 1.29492, 1.96602" \
          );
        }
        rise_transition ("crell_delay_template_10x9_200fF") {
          index_1 ( \
            "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.001057, 0.002236, 0.004729, 0.01, 0.02115, 0.04472, 0.09457, 0.2" \
          );
          values ( \
            "0.0267653, 0.0318729, 0.0426694, 0.0655038, 0.113788, 0.215925, 0.431885, 0.888691, 1.85463", \
            "0.0267707, 0.0318745, 0.0426684, 0.0655057, 0.113814, 0.215942, 0.431896, 0.888552, 1.85462", \
            "0.0267663, 0.031873, 0.0426705, 0.0655032, 0.113814, 0.215924, 0.431911, 0.888574, 1.85469", \
            "0.0288775, 0.0332084, 0.0430388, 0.065505, 0.113802, 0.21593, 0.431861, 0.888552, 1.85436", \
            "0.0371342, 0.0404695, 0.0484169, 0.0677166, 0.113774, 0.215969, 0.431927, 0.888637, 1.85437", \
            "0.0513897, 0.0556737, 0.0638736, 0.0793068, 0.118845, 0.215935, 0.431896, 0.888376, 1.85446", \
            "0.0717691, 0.0774473, 0.088053, 0.10665, 0.139863, 0.223875, 0.431919, 0.8886, 1.8544", \
            "0.100013, 0.108006, 0.122622, 0.147333, 0.187674, 0.258886, 0.441833, 0.888724, 1.85438", \
            "0.138441, 0.149503, 0.169962, 0.204618, 0.259161, 0.342072, 0.495362, 0.897903, 1.85468", \
            "0.192206, 0.206796, 0.234549, 0.282657, 0.359031, 0.470828, 0.636481, 0.975569, 1.8594" \
          );
        }
        cell_fall ("crell_delay_template_10x9_200fF") {
          index_1 ( \
            "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.001057, 0.002236, 0.004729, 0.01, 0.02115, 0.04472, 0.09457, 0.2" \
          );
          values ( \
            "0.0307815, 0.0349552, 0.0436422, 0.0617066, 0.0994791, 0.178995, 0.346818, 0.7016, 1.45186", \
            "0.032535, 0.0367598, 0.0455424, 0.0637331, 0.101632, 0.181237, 0.349112, 0.703916, 1.45418", \
            "0.0360288, 0.0402612, 0.0491152, 0.0674438, 0.105504, 0.185241, 0.353195, 0.70806, 1.45837", \
            "0.0432406, 0.0471904, 0.0558376, 0.0742199, 0.112435, 0.192338, 0.360416, 0.715349, 1.46569", \
            "0.0534291, 0.0585981, 0.0684292, 0.0866425, 0.124849, 0.204889, 0.373103, 0.728121, 1.47852", \
            "0.0653844, 0.072098, 0.0848416, 0.107706, 0.147176, 0.2271, 0.395387, 0.750487, 1.50095", \
            "0.078307, 0.0871516, 0.103859, 0.133639, 0.183585, 0.266637, 0.434618, 0.789649, 1.54011", \
            "0.0905657, 0.102112, 0.124132, 0.163112, 0.228321, 0.332215, 0.504072, 0.858471, 1.6087", \
            "0.0990869, 0.114183, 0.142932, 0.193988, 0.27904, 0.414247, 0.623569, 0.979928, 1.729", \
            "0.098301, 0.117733, 0.154811, 0.220965, 0.332072, 0.508867, 0.779626, 1.1944, 1.94082" \
          );
        }
        fall_transition ("crell_delay_template_10x9_200fF") {
          index_1 ( \
            "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.001057, 0.002236, 0.004729, 0.01, 0.02115, 0.04472, 0.09457, 0.2" \
          );
          values ( \
            "0.0334608, 0.0388024, 0.0500255, 0.0736163, 0.123305, 0.228332, 0.45028, 0.919731, 1.91277", \
            "0.0332903, 0.0386866, 0.0499821, 0.0735708, 0.123326, 0.228338, 0.450459, 0.920012, 1.91305", \
            "0.0326576, 0.03809, 0.0497121, 0.0735337, 0.123338, 0.228313, 0.450334, 0.92008, 1.91327", \
            "0.0344337, 0.0392225, 0.0497531, 0.0730516, 0.123316, 0.228352, 0.450299, 0.920129, 1.91274", \
            "0.041173, 0.0455975, 0.0547596, 0.0753813, 0.123029, 0.228422, 0.450377, 0.920097, 1.91307", \
            "0.0497999, 0.0553968, 0.066555, 0.0866851, 0.128618, 0.228328, 0.450351, 0.920057, 1.91331", \
            "0.0660117, 0.0724055, 0.0847151, 0.107783, 0.149705, 0.237775, 0.450353, 0.919888, 1.91325", \
            "0.0906609, 0.0986002, 0.113785, 0.140821, 0.188622, 0.273892, 0.463274, 0.919703, 1.91286", \
            "0.126214, 0.136529, 0.156165, 0.190579, 0.248184, 0.345418, 0.520955, 0.933798, 1.91251", \
            "0.178511, 0.192029, 0.217158, 0.261718, 0.335612, 0.454868, 0.650797, 1.01956, 1.92257" \
          );
        }
      }
    }
  }
}
