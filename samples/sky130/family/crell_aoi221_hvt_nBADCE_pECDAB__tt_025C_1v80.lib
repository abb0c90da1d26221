/* Written by Crell from its own ngspice runs; header from the kit's Liberty. */
library ("crell_aoi221_hvt_nBADCE_pECDAB__tt_025C_1v80") {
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
  cell ("crell_aoi221_hvt_nBADCE_pECDAB") {
    area : 6.0225;
    cell_leakage_power : 0.00154945;
    leakage_power () {
      value : 9.90583e-05;
      when : "!A&!B&!C&!D&!E";
    }
    leakage_power () {
      value : 0.00279989;
      when : "!A&!B&!C&!D&E";
    }
    leakage_power () {
      value : 0.000153565;
      when : "!A&!B&!C&D&!E";
    }
    leakage_power () {
      value : 0.00279988;
      when : "!A&!B&!C&D&E";
    }
    leakage_power () {
      value : 0.000170826;
      when : "!A&!B&C&!D&!E";
    }
    leakage_power () {
      value : 0.00279986;
      when : "!A&!B&C&!D&E";
    }
    leakage_power () {
      value : 0.000495173;
      when : "!A&!B&C&D&!E";
    }
    leakage_power () {
      value : 0.00272113;
      when : "!A&!B&C&D&E";
    }
    leakage_power () {
      value : 0.00015356;
      when : "!A&B&!C&!D&!E";
    }
    leakage_power () {
      value : 0.00279988;
      when : "!A&B&!C&!D&E";
    }
    leakage_power () {
      value : 0.000208093;
      when : "!A&B&!C&D&!E";
    }
    leakage_power () {
      value : 0.00279988;
      when : "!A&B&!C&D&E";
    }
    leakage_power () {
      value : 0.000225348;
      when : "!A&B&C&!D&!E";
    }
    leakage_power () {
      value : 0.00279988;
      when : "!A&B&C&!D&E";
    }
    leakage_power () {
      value : 0.000495173;
      when : "!A&B&C&D&!E";
    }
    leakage_power () {
      value : 0.00272114;
      when : "!A&B&C&D&E";
    }
    leakage_power () {
      value : 0.000170841;
      when : "A&!B&!C&!D&!E";
    }
    leakage_power () {
      value : 0.00279988;
      when : "A&!B&!C&!D&E";
    }
    leakage_power () {
      value : 0.000225359;
      when : "A&!B&!C&D&!E";
    }
    leakage_power () {
      value : 0.00279988;
      when : "A&!B&!C&D&E";
    }
    leakage_power () {
      value : 0.000242623;
      when : "A&!B&C&!D&!E";
    }
    leakage_power () {
      value : 0.00279988;
      when : "A&!B&C&!D&E";
    }
    leakage_power () {
      value : 0.000495151;
      when : "A&!B&C&D&!E";
    }
    leakage_power () {
      value : 0.00272112;
      when : "A&!B&C&D&E";
    }
    leakage_power () {
      value : 0.000448191;
      when : "A&B&!C&!D&!E";
    }
    leakage_power () {
      value : 0.0027238;
      when : "A&B&!C&!D&E";
    }
    leakage_power () {
      value : 0.000680197;
      when : "A&B&!C&D&!E";
    }
    leakage_power () {
      value : 0.00272381;
      when : "A&B&!C&D&E";
    }
    leakage_power () {
      value : 0.000680122;
      when : "A&B&C&!D&!E";
    }
    leakage_power () {
      value : 0.00272352;
      when : "A&B&C&!D&E";
    }
    leakage_power () {
      value : 0.00039238;
      when : "A&B&C&D&!E";
    }
    leakage_power () {
      value : 0.0027133;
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
      capacitance : 0.00200504;
      rise_capacitance : 0.002011;
      fall_capacitance : 0.00199909;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : input;
      capacitance : 0.00204533;
      rise_capacitance : 0.00202979;
      fall_capacitance : 0.00206087;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("C") {
      direction : input;
      capacitance : 0.00200551;
      rise_capacitance : 0.00201607;
      fall_capacitance : 0.00199495;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("D") {
      direction : input;
      capacitance : 0.00204502;
      rise_capacitance : 0.00203499;
      fall_capacitance : 0.00205506;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("E") {
      direction : input;
      capacitance : 0.00206846;
      rise_capacitance : 0.00207281;
      fall_capacitance : 0.00206411;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "!(E|(A&B)|(C&D))";
      max_capacitance : 0.048902;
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
            "0.199993, 0.212982, 0.242046, 0.306851, 0.451902, 0.77741, 1.5112, 3.16723", \
            "0.202603, 0.21563, 0.244755, 0.309671, 0.454815, 0.780403, 1.51427, 3.17031", \
            "0.207623, 0.220682, 0.249882, 0.314918, 0.460233, 0.785948, 1.51988, 3.17609", \
            "0.216734, 0.229825, 0.259112, 0.324268, 0.46977, 0.795683, 1.52976, 3.18593", \
            "0.232287, 0.245366, 0.274656, 0.339882, 0.485567, 0.811706, 1.54598, 3.20243", \
            "0.257469, 0.270543, 0.299752, 0.364942, 0.510675, 0.837051, 1.5716, 3.22808", \
            "0.297374, 0.310419, 0.33958, 0.404658, 0.550276, 0.876717, 1.61149, 3.26834", \
            "0.357381, 0.371389, 0.40216, 0.468079, 0.613568, 0.939898, 1.67482, 3.33189", \
            "0.438624, 0.454683, 0.489581, 0.563543, 0.717426, 1.04422, 1.77922, 3.43649", \
            "0.544883, 0.564681, 0.607075, 0.694722, 0.870862, 1.22081, 1.95711, 3.61481" \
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
            "0.136607, 0.15424, 0.193767, 0.282238, 0.481092, 0.927648, 1.93415, 4.20638", \
            "0.136629, 0.154238, 0.193677, 0.282266, 0.480974, 0.927478, 1.9344, 4.20634", \
            "0.136645, 0.154237, 0.193684, 0.282329, 0.48109, 0.927491, 1.93415, 4.20704", \
            "0.136629, 0.154258, 0.193732, 0.282269, 0.481038, 0.927469, 1.93424, 4.20485", \
            "0.136668, 0.154252, 0.19372, 0.282329, 0.481091, 0.927336, 1.93415, 4.20639", \
            "0.136672, 0.154266, 0.193807, 0.282256, 0.480958, 0.927518, 1.93412, 4.20637", \
            "0.138535, 0.155668, 0.194492, 0.28242, 0.480994, 0.927271, 1.9345, 4.20592", \
            "0.151625, 0.167917, 0.204857, 0.289241, 0.482742, 0.927657, 1.93454, 4.2064", \
            "0.179591, 0.196983, 0.235023, 0.317722, 0.501588, 0.931774, 1.93462, 4.20553", \
            "0.231788, 0.250283, 0.290816, 0.377617, 0.562117, 0.968858, 1.94012, 4.20548" \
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
            "0.0435942, 0.0488325, 0.0599137, 0.0827841, 0.129869, 0.228931, 0.444747, 0.925525", \
            "0.0464649, 0.051691, 0.0627578, 0.0856087, 0.132678, 0.231734, 0.447549, 0.928328", \
            "0.0511263, 0.0563185, 0.0673417, 0.0901556, 0.137195, 0.236243, 0.45206, 0.932835", \
            "0.0590171, 0.0640637, 0.074921, 0.0976086, 0.144601, 0.243642, 0.459465, 0.940256", \
            "0.0729985, 0.0779269, 0.0882624, 0.110476, 0.157294, 0.256352, 0.472211, 0.953018", \
            "0.0939216, 0.0993239, 0.110589, 0.133278, 0.179489, 0.278504, 0.494454, 0.975321", \
            "0.122789, 0.129218, 0.142421, 0.168299, 0.217977, 0.317089, 0.533275, 1.0143", \
            "0.159389, 0.167554, 0.184275, 0.21644, 0.275391, 0.383582, 0.600761, 1.08226", \
            "0.202399, 0.213009, 0.234823, 0.27689, 0.352664, 0.483219, 0.717409, 1.20043", \
            "0.247994, 0.261969, 0.29083, 0.346805, 0.447646, 0.617446, 0.898448, 1.40471" \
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
            "0.0570588, 0.0621044, 0.0733525, 0.0982748, 0.153613, 0.277638, 0.558702, 1.19487", \
            "0.056803, 0.0618539, 0.0731259, 0.0981102, 0.153507, 0.277631, 0.558628, 1.19497", \
            "0.056357, 0.0614494, 0.0727978, 0.097866, 0.153339, 0.277589, 0.558688, 1.19476", \
            "0.0561676, 0.0610825, 0.0722229, 0.0974663, 0.153163, 0.277461, 0.558719, 1.19499", \
            "0.0582813, 0.0627789, 0.0732147, 0.0973735, 0.152814, 0.277449, 0.558672, 1.19451", \
            "0.0664441, 0.0703017, 0.0792671, 0.101209, 0.153801, 0.277261, 0.558703, 1.1948", \
            "0.0823263, 0.0863196, 0.0953398, 0.115612, 0.162812, 0.279618, 0.558653, 1.19468", \
            "0.108219, 0.112732, 0.122778, 0.144385, 0.190835, 0.296115, 0.561636, 1.19493", \
            "0.14821, 0.153824, 0.165999, 0.191384, 0.242303, 0.346687, 0.587275, 1.19664", \
            "0.208193, 0.215562, 0.231249, 0.263191, 0.324332, 0.439719, 0.67143, 1.22996" \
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
            "0.17023, 0.183426, 0.212767, 0.277842, 0.423, 0.748463, 1.48216, 3.13799", \
            "0.172566, 0.185843, 0.215341, 0.280666, 0.426116, 0.751808, 1.48565, 3.14163", \
            "0.176913, 0.190244, 0.219887, 0.285504, 0.43135, 0.757395, 1.49148, 3.14745", \
            "0.185187, 0.198524, 0.228224, 0.294051, 0.440333, 0.766858, 1.50127, 3.15766", \
            "0.199969, 0.213231, 0.242835, 0.308655, 0.455208, 0.782313, 1.51726, 3.17393", \
            "0.224662, 0.237813, 0.267201, 0.332765, 0.479252, 0.806752, 1.54228, 3.1994", \
            "0.264146, 0.27731, 0.306574, 0.371782, 0.517844, 0.845309, 1.58137, 3.23909", \
            "0.320374, 0.335053, 0.366939, 0.43467, 0.580413, 0.907378, 1.64362, 3.30199", \
            "0.395051, 0.412239, 0.449069, 0.525843, 0.682909, 1.01088, 1.74684, 3.40556", \
            "0.489231, 0.511151, 0.557197, 0.649897, 0.831493, 1.18616, 1.92381, 3.58273" \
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
            "0.11313, 0.130534, 0.169833, 0.257922, 0.45612, 0.901909, 1.90756, 4.17838", \
            "0.113192, 0.130592, 0.169792, 0.257903, 0.456104, 0.902101, 1.90827, 4.1794", \
            "0.113229, 0.130644, 0.169851, 0.257911, 0.456168, 0.901781, 1.90841, 4.17871", \
            "0.113268, 0.130651, 0.169865, 0.25787, 0.456077, 0.902141, 1.90834, 4.17925", \
            "0.113298, 0.13071, 0.169873, 0.257951, 0.456125, 0.901867, 1.90743, 4.17989", \
            "0.113494, 0.1308, 0.169935, 0.257934, 0.456145, 0.901877, 1.90834, 4.17922", \
            "0.116841, 0.133592, 0.171567, 0.258262, 0.456147, 0.902144, 1.90801, 4.17813", \
            "0.132215, 0.148524, 0.184295, 0.267036, 0.458707, 0.901931, 1.90842, 4.17947", \
            "0.160339, 0.177644, 0.215729, 0.298273, 0.479767, 0.907245, 1.90813, 4.17934", \
            "0.213359, 0.231982, 0.27249, 0.359164, 0.543188, 0.946951, 1.91465, 4.17839" \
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
            "0.0375553, 0.0428322, 0.0539693, 0.0768963, 0.124017, 0.223092, 0.438907, 0.919682", \
            "0.0402507, 0.0454902, 0.0565836, 0.0794684, 0.126565, 0.225633, 0.441447, 0.922222", \
            "0.0451917, 0.0503337, 0.061308, 0.0840938, 0.131141, 0.230194, 0.446013, 0.926794", \
            "0.0543828, 0.0592408, 0.0698599, 0.0923663, 0.139286, 0.238317, 0.454137, 0.934927", \
            "0.0714641, 0.0760296, 0.0856423, 0.107248, 0.153745, 0.252691, 0.468522, 0.949316", \
            "0.0951146, 0.100834, 0.112448, 0.134527, 0.179505, 0.278079, 0.493858, 0.97464", \
            "0.124794, 0.132088, 0.14689, 0.175184, 0.225752, 0.322884, 0.538377, 1.01906", \
            "0.160568, 0.169844, 0.18894, 0.225647, 0.291476, 0.402506, 0.61667, 1.09694", \
            "0.20101, 0.213013, 0.237722, 0.285574, 0.371997, 0.517835, 0.754681, 1.23363", \
            "0.242255, 0.257732, 0.289724, 0.352237, 0.46612, 0.659133, 0.969729, 1.47372" \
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
            "0.0577237, 0.0627115, 0.0738543, 0.0986138, 0.153786, 0.277686, 0.558702, 1.19458", \
            "0.0571752, 0.0622333, 0.0734759, 0.0983682, 0.153606, 0.277663, 0.558683, 1.19486", \
            "0.0559934, 0.0612732, 0.0728061, 0.0979391, 0.153409, 0.277594, 0.558642, 1.19488", \
            "0.0560346, 0.0607636, 0.0717243, 0.0971749, 0.15316, 0.277492, 0.558697, 1.19451", \
            "0.0605439, 0.0645488, 0.0740914, 0.0971247, 0.15248, 0.27741, 0.558661, 1.19494", \
            "0.0741777, 0.077606, 0.0853922, 0.104867, 0.154352, 0.277069, 0.55858, 1.19454", \
            "0.0964772, 0.100739, 0.109917, 0.12902, 0.170772, 0.280834, 0.558631, 1.19493", \
            "0.129707, 0.135104, 0.146692, 0.170072, 0.215239, 0.309541, 0.562641, 1.19494", \
            "0.177863, 0.184983, 0.200204, 0.230281, 0.286631, 0.388204, 0.605575, 1.19631", \
            "0.24685, 0.256535, 0.276939, 0.316972, 0.39027, 0.517498, 0.736654, 1.24995" \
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
            "0.171767, 0.184766, 0.213813, 0.278626, 0.423674, 0.749191, 1.48299, 3.13901", \
            "0.173981, 0.187018, 0.216135, 0.281038, 0.426196, 0.751775, 1.48564, 3.1417", \
            "0.178347, 0.191414, 0.220622, 0.285655, 0.430963, 0.756686, 1.4906, 3.14672", \
            "0.186542, 0.199639, 0.2289, 0.294062, 0.439561, 0.765487, 1.49952, 3.15574", \
            "0.200953, 0.214046, 0.243312, 0.308539, 0.454209, 0.780369, 1.51464, 3.17097", \
            "0.22516, 0.238219, 0.267437, 0.332635, 0.478352, 0.804722, 1.53924, 3.19577", \
            "0.266187, 0.279298, 0.308553, 0.37368, 0.519362, 0.845827, 1.58063, 3.23753", \
            "0.328858, 0.343947, 0.376551, 0.444665, 0.590574, 0.917144, 1.65224, 3.30933", \
            "0.415001, 0.433605, 0.47316, 0.553868, 0.7137, 1.04162, 1.77711, 3.43465", \
            "0.525968, 0.550498, 0.602107, 0.70484, 0.898369, 1.25797, 1.99521, 3.65363" \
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
            "0.136609, 0.15417, 0.193768, 0.282195, 0.481066, 0.927459, 1.93405, 4.20569", \
            "0.136608, 0.154191, 0.193697, 0.282317, 0.481087, 0.927257, 1.93385, 4.20502", \
            "0.136619, 0.154239, 0.193777, 0.282268, 0.481093, 0.927216, 1.93455, 4.20612", \
            "0.136592, 0.154167, 0.193761, 0.282322, 0.480974, 0.927407, 1.93457, 4.206", \
            "0.136643, 0.154181, 0.193759, 0.282326, 0.480874, 0.927183, 1.93446, 4.20565", \
            "0.136885, 0.154443, 0.193786, 0.282228, 0.480843, 0.927479, 1.93457, 4.20635", \
            "0.143021, 0.159648, 0.197271, 0.283062, 0.481102, 0.927646, 1.93418, 4.20688", \
            "0.166049, 0.181761, 0.216286, 0.296476, 0.485196, 0.927245, 1.93399, 4.20623", \
            "0.20951, 0.226455, 0.2637, 0.342102, 0.514441, 0.934426, 1.93456, 4.20546", \
            "0.281494, 0.301487, 0.343595, 0.42945, 0.602812, 0.985059, 1.94002, 4.20634" \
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
            "0.0413375, 0.0455361, 0.0546499, 0.0742964, 0.117122, 0.211917, 0.42446, 0.903239", \
            "0.0442675, 0.0484724, 0.0575915, 0.0772486, 0.120081, 0.214881, 0.427431, 0.906212", \
            "0.0488951, 0.0531073, 0.0622496, 0.0819316, 0.124787, 0.219601, 0.432159, 0.910936", \
            "0.0563562, 0.0605574, 0.0697111, 0.0894462, 0.132364, 0.227221, 0.439802, 0.9186", \
            "0.0686302, 0.0730475, 0.082359, 0.102115, 0.145159, 0.240118, 0.452763, 0.93159", \
            "0.0859678, 0.0911374, 0.101888, 0.123514, 0.167161, 0.262374, 0.47516, 0.954072", \
            "0.108389, 0.114998, 0.128514, 0.154644, 0.203959, 0.300863, 0.514044, 0.993149", \
            "0.134734, 0.143542, 0.1615, 0.195692, 0.25683, 0.366006, 0.581488, 1.06113", \
            "0.162536, 0.174445, 0.198739, 0.244856, 0.325904, 0.461177, 0.697609, 1.17923", \
            "0.186257, 0.202475, 0.235579, 0.298373, 0.408168, 0.587187, 0.874776, 1.38342" \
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
            "0.0449882, 0.049566, 0.0600513, 0.0840401, 0.138882, 0.263387, 0.545145, 1.18148", \
            "0.0449652, 0.0495466, 0.0600406, 0.0840327, 0.138879, 0.263306, 0.54513, 1.18125", \
            "0.0448469, 0.0494627, 0.0599981, 0.0840206, 0.138867, 0.263368, 0.54513, 1.18143", \
            "0.0448976, 0.0494199, 0.0598454, 0.0839509, 0.138871, 0.263388, 0.545175, 1.18134", \
            "0.0473742, 0.0515929, 0.0614225, 0.0845356, 0.138838, 0.263305, 0.545148, 1.18168", \
            "0.0558675, 0.0597691, 0.0686027, 0.0895437, 0.140856, 0.263282, 0.54516, 1.18135", \
            "0.0716621, 0.0757914, 0.0850268, 0.105432, 0.151597, 0.266885, 0.545155, 1.18131", \
            "0.0975105, 0.102389, 0.112854, 0.134908, 0.18149, 0.285335, 0.548967, 1.18173", \
            "0.137372, 0.143427, 0.156242, 0.182577, 0.234153, 0.33828, 0.576269, 1.18372", \
            "0.197421, 0.205098, 0.22162, 0.254584, 0.316975, 0.432648, 0.663111, 1.21861" \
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
            "0.142007, 0.155201, 0.18454, 0.249618, 0.394778, 0.720222, 1.4539, 3.10984", \
            "0.14395, 0.15722, 0.186716, 0.252046, 0.397492, 0.723177, 1.457, 3.113", \
            "0.147645, 0.160982, 0.190623, 0.25624, 0.402083, 0.72814, 1.4622, 3.11829", \
            "0.154981, 0.168321, 0.198016, 0.26385, 0.410131, 0.736662, 1.47107, 3.12741", \
            "0.168635, 0.181898, 0.211498, 0.277315, 0.423879, 0.750961, 1.48588, 3.14268", \
            "0.192342, 0.205501, 0.234897, 0.300443, 0.446932, 0.774412, 1.50996, 3.16707", \
            "0.231983, 0.245799, 0.275456, 0.340803, 0.48692, 0.814413, 1.55051, 3.20826", \
            "0.287794, 0.304203, 0.339018, 0.41065, 0.55738, 0.88463, 1.62101, 3.27943", \
            "0.362032, 0.383123, 0.426846, 0.513059, 0.678468, 1.00822, 1.74468, 3.40374", \
            "0.454739, 0.482869, 0.540862, 0.652847, 0.856192, 1.22327, 1.96186, 3.62136" \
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
            "0.113142, 0.13058, 0.169828, 0.25785, 0.456063, 0.902147, 1.90785, 4.1799", \
            "0.11318, 0.1306, 0.169837, 0.257938, 0.456007, 0.902148, 1.90819, 4.17866", \
            "0.113185, 0.13062, 0.169802, 0.257913, 0.456172, 0.901851, 1.90826, 4.17928", \
            "0.113218, 0.130633, 0.169844, 0.257951, 0.456086, 0.902168, 1.90766, 4.17984", \
            "0.113244, 0.130637, 0.169861, 0.257948, 0.45603, 0.902148, 1.90834, 4.17951", \
            "0.114035, 0.131202, 0.170079, 0.257952, 0.456117, 0.902149, 1.90767, 4.17917", \
            "0.123181, 0.139195, 0.175848, 0.259969, 0.456191, 0.902011, 1.90821, 4.17975", \
            "0.148687, 0.164876, 0.199184, 0.276437, 0.461978, 0.901844, 1.90844, 4.17923", \
            "0.192697, 0.210109, 0.247544, 0.326181, 0.494868, 0.910353, 1.90844, 4.17871", \
            "0.263528, 0.284018, 0.327175, 0.41402, 0.588058, 0.964995, 1.91485, 4.17928" \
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
            "0.0354624, 0.0396696, 0.0487932, 0.0684499, 0.111279, 0.206071, 0.418614, 0.897398", \
            "0.0380903, 0.0423068, 0.0514449, 0.0711179, 0.113963, 0.208768, 0.421321, 0.900105", \
            "0.0427331, 0.0469548, 0.0561136, 0.0758203, 0.118703, 0.213535, 0.4261, 0.904881", \
            "0.0510531, 0.0552016, 0.0643209, 0.0840562, 0.126996, 0.221871, 0.434464, 0.913265", \
            "0.06535, 0.0698887, 0.0790558, 0.0985511, 0.14151, 0.236433, 0.449061, 0.927881", \
            "0.0833432, 0.0892781, 0.101298, 0.124017, 0.167035, 0.261931, 0.47455, 0.95338", \
            "0.104576, 0.112407, 0.128301, 0.15833, 0.211112, 0.306722, 0.519165, 0.997907", \
            "0.128266, 0.138594, 0.159639, 0.199544, 0.269585, 0.385035, 0.597519, 1.07585", \
            "0.152075, 0.165673, 0.193488, 0.2465, 0.339836, 0.492966, 0.735413, 1.21251", \
            "0.17054, 0.188458, 0.22516, 0.295385, 0.419613, 0.623805, 0.944159, 1.45272" \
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
            "0.0451747, 0.0497162, 0.0601511, 0.0840795, 0.138887, 0.263379, 0.54496, 1.18128", \
            "0.0450563, 0.0496293, 0.0601019, 0.0840514, 0.138863, 0.263378, 0.545132, 1.18134", \
            "0.0446459, 0.0493605, 0.0599784, 0.084015, 0.13888, 0.263304, 0.545127, 1.18151", \
            "0.0450865, 0.0494575, 0.0597132, 0.0838979, 0.138828, 0.263311, 0.545154, 1.18143", \
            "0.0506211, 0.0543441, 0.0632238, 0.0850675, 0.1388, 0.26338, 0.545115, 1.18135", \
            "0.0645179, 0.0682873, 0.0763205, 0.0947385, 0.14236, 0.26337, 0.545176, 1.18134", \
            "0.0862199, 0.0907961, 0.100535, 0.120354, 0.161386, 0.268834, 0.54516, 1.18158", \
            "0.118619, 0.124497, 0.136757, 0.161227, 0.207643, 0.300509, 0.550491, 1.18153", \
            "0.165652, 0.173324, 0.189384, 0.220938, 0.278832, 0.381465, 0.596481, 1.18352", \
            "0.233276, 0.243739, 0.265212, 0.30714, 0.382444, 0.511138, 0.730487, 1.24022" \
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
            "0.121731, 0.134933, 0.164337, 0.229646, 0.37522, 0.701128, 1.43517, 3.09125", \
            "0.123422, 0.136651, 0.166153, 0.231638, 0.377481, 0.70362, 1.43778, 3.09411", \
            "0.126941, 0.140181, 0.169746, 0.235412, 0.381562, 0.708056, 1.44247, 3.09887", \
            "0.13403, 0.147257, 0.176807, 0.242543, 0.388941, 0.715832, 1.45065, 3.1074", \
            "0.147731, 0.160878, 0.190301, 0.255917, 0.402339, 0.729588, 1.46485, 3.12194", \
            "0.173251, 0.186176, 0.215329, 0.280608, 0.42672, 0.753979, 1.48964, 3.14707", \
            "0.220882, 0.233343, 0.260852, 0.325342, 0.470749, 0.797411, 1.53308, 3.19086", \
            "0.289867, 0.305867, 0.339475, 0.406351, 0.549605, 0.874973, 1.60976, 3.26743", \
            "0.379703, 0.400522, 0.444108, 0.530335, 0.690463, 1.01305, 1.74566, 3.40219", \
            "0.497301, 0.524058, 0.580369, 0.69226, 0.89919, 1.25811, 1.98639, 3.63963" \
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
            "0.135397, 0.153293, 0.193274, 0.282209, 0.481062, 0.927624, 1.93466, 4.20628", \
            "0.135248, 0.153162, 0.193189, 0.282172, 0.481083, 0.927226, 1.93457, 4.20612", \
            "0.134911, 0.152997, 0.193124, 0.282083, 0.481087, 0.927412, 1.93457, 4.2063", \
            "0.134375, 0.152488, 0.192881, 0.281996, 0.481081, 0.92744, 1.93447, 4.20704", \
            "0.132631, 0.151097, 0.192063, 0.281843, 0.481034, 0.927658, 1.93448, 4.20684", \
            "0.132295, 0.149726, 0.189548, 0.280709, 0.480969, 0.927251, 1.93408, 4.20608", \
            "0.14492, 0.160878, 0.196969, 0.280894, 0.480201, 0.927651, 1.93456, 4.20537", \
            "0.176559, 0.194062, 0.228573, 0.303552, 0.484637, 0.927495, 1.93421, 4.2054", \
            "0.222481, 0.242743, 0.284827, 0.367817, 0.530141, 0.935085, 1.93457, 4.20608", \
            "0.288387, 0.314052, 0.366463, 0.466547, 0.648693, 1.00975, 1.93937, 4.20688" \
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
            "0.0168818, 0.0191708, 0.0242136, 0.0353628, 0.0603041, 0.116382, 0.242972, 0.528789", \
            "0.0197112, 0.0220264, 0.0271191, 0.0383282, 0.0633203, 0.119433, 0.246035, 0.531861", \
            "0.0247248, 0.027088, 0.0322064, 0.0434694, 0.0685211, 0.124676, 0.251293, 0.537136", \
            "0.0314247, 0.0346876, 0.0409457, 0.0524608, 0.077541, 0.133726, 0.260372, 0.546214", \
            "0.0395109, 0.0439529, 0.0524642, 0.0674423, 0.0933107, 0.149491, 0.276131, 0.561951", \
            "0.0487198, 0.0547698, 0.0663797, 0.0867597, 0.120028, 0.177029, 0.303588, 0.589351", \
            "0.0582706, 0.0664908, 0.0823099, 0.110106, 0.155252, 0.22514, 0.351599, 0.6372", \
            "0.0664062, 0.0775383, 0.0990148, 0.136867, 0.198353, 0.292797, 0.435966, 0.720922", \
            "0.0693031, 0.0844023, 0.113519, 0.164923, 0.24857, 0.376831, 0.568487, 0.867874", \
            "0.0594259, 0.0797836, 0.119169, 0.188886, 0.302469, 0.476833, 0.736279, 1.11925" \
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
            "0.0237887, 0.0267206, 0.0333069, 0.0479852, 0.0807421, 0.154335, 0.320536, 0.695886", \
            "0.0238229, 0.0267194, 0.033306, 0.0479867, 0.0807424, 0.154342, 0.320431, 0.695893", \
            "0.025441, 0.0278485, 0.0337335, 0.0479878, 0.0807412, 0.154332, 0.320476, 0.695887", \
            "0.0305005, 0.0323165, 0.0370621, 0.0494049, 0.0807428, 0.154336, 0.3205, 0.695878", \
            "0.0417159, 0.0431278, 0.0465066, 0.0561698, 0.0833281, 0.154345, 0.320469, 0.695889", \
            "0.0586318, 0.0602536, 0.0642809, 0.0734035, 0.095025, 0.157447, 0.320467, 0.695898", \
            "0.0834611, 0.0853898, 0.0902117, 0.101413, 0.124396, 0.175446, 0.322688, 0.695892", \
            "0.11984, 0.122156, 0.128168, 0.142152, 0.171162, 0.224655, 0.347499, 0.69623", \
            "0.173219, 0.176072, 0.183601, 0.201588, 0.239092, 0.307435, 0.424005, 0.723848", \
            "0.252316, 0.25588, 0.265429, 0.288704, 0.337447, 0.426607, 0.575417, 0.834897" \
          );
        }
      }
    }
  }
}
