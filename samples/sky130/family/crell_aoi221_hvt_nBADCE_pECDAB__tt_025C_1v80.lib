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
    cell_leakage_power : 0.00154936;
    leakage_power () {
      value : 9.89697e-05;
      when : "!A&!B&!C&!D&!E";
    }
    leakage_power () {
      value : 0.00279977;
      when : "!A&!B&!C&!D&E";
    }
    leakage_power () {
      value : 0.000153481;
      when : "!A&!B&!C&D&!E";
    }
    leakage_power () {
      value : 0.00279977;
      when : "!A&!B&!C&D&E";
    }
    leakage_power () {
      value : 0.00017075;
      when : "!A&!B&C&!D&!E";
    }
    leakage_power () {
      value : 0.00279977;
      when : "!A&!B&C&!D&E";
    }
    leakage_power () {
      value : 0.000494947;
      when : "!A&!B&C&D&!E";
    }
    leakage_power () {
      value : 0.00272099;
      when : "!A&!B&C&D&E";
    }
    leakage_power () {
      value : 0.000153481;
      when : "!A&B&!C&!D&!E";
    }
    leakage_power () {
      value : 0.00279977;
      when : "!A&B&!C&!D&E";
    }
    leakage_power () {
      value : 0.000207989;
      when : "!A&B&!C&D&!E";
    }
    leakage_power () {
      value : 0.00279977;
      when : "!A&B&!C&D&E";
    }
    leakage_power () {
      value : 0.000225261;
      when : "!A&B&C&!D&!E";
    }
    leakage_power () {
      value : 0.00279977;
      when : "!A&B&C&!D&E";
    }
    leakage_power () {
      value : 0.000494947;
      when : "!A&B&C&D&!E";
    }
    leakage_power () {
      value : 0.00272099;
      when : "!A&B&C&D&E";
    }
    leakage_power () {
      value : 0.00017075;
      when : "A&!B&!C&!D&!E";
    }
    leakage_power () {
      value : 0.00279977;
      when : "A&!B&!C&!D&E";
    }
    leakage_power () {
      value : 0.000225261;
      when : "A&!B&!C&D&!E";
    }
    leakage_power () {
      value : 0.00279977;
      when : "A&!B&!C&D&E";
    }
    leakage_power () {
      value : 0.000242531;
      when : "A&!B&C&!D&!E";
    }
    leakage_power () {
      value : 0.00279977;
      when : "A&!B&C&!D&E";
    }
    leakage_power () {
      value : 0.000494947;
      when : "A&!B&C&D&!E";
    }
    leakage_power () {
      value : 0.00272099;
      when : "A&!B&C&D&E";
    }
    leakage_power () {
      value : 0.000448157;
      when : "A&B&!C&!D&!E";
    }
    leakage_power () {
      value : 0.00272363;
      when : "A&B&!C&!D&E";
    }
    leakage_power () {
      value : 0.000680251;
      when : "A&B&!C&D&!E";
    }
    leakage_power () {
      value : 0.00272362;
      when : "A&B&!C&D&E";
    }
    leakage_power () {
      value : 0.000680251;
      when : "A&B&C&!D&!E";
    }
    leakage_power () {
      value : 0.00272363;
      when : "A&B&C&!D&E";
    }
    leakage_power () {
      value : 0.00039223;
      when : "A&B&C&D&!E";
    }
    leakage_power () {
      value : 0.00271348;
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
      capacitance : 0.00200625;
      rise_capacitance : 0.00201137;
      fall_capacitance : 0.00200114;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : input;
      capacitance : 0.00204729;
      rise_capacitance : 0.00203073;
      fall_capacitance : 0.00206384;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("C") {
      direction : input;
      capacitance : 0.00200609;
      rise_capacitance : 0.00201659;
      fall_capacitance : 0.00199558;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("D") {
      direction : input;
      capacitance : 0.0020468;
      rise_capacitance : 0.00203523;
      fall_capacitance : 0.00205837;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("E") {
      direction : input;
      capacitance : 0.00206879;
      rise_capacitance : 0.00207347;
      fall_capacitance : 0.00206411;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "!(E|(A&B)|(C&D))";
      max_capacitance : 0.0488834;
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
            "0.136647, 0.154253, 0.193784, 0.282241, 0.481093, 0.927648, 1.93456, 4.20658", \
            "0.136651, 0.154238, 0.19377, 0.282317, 0.481086, 0.927636, 1.93455, 4.20683", \
            "0.136666, 0.154257, 0.193788, 0.282329, 0.48109, 0.92766, 1.93449, 4.20704", \
            "0.136675, 0.154273, 0.193771, 0.282329, 0.481078, 0.927469, 1.93453, 4.20621", \
            "0.136716, 0.154302, 0.193758, 0.282329, 0.481091, 0.927496, 1.93435, 4.20704", \
            "0.136979, 0.154449, 0.193832, 0.282324, 0.48109, 0.927518, 1.93434, 4.20637", \
            "0.141036, 0.157874, 0.196045, 0.282819, 0.481086, 0.927588, 1.93454, 4.20703", \
            "0.157573, 0.17367, 0.20964, 0.292501, 0.484125, 0.927662, 1.93454, 4.20655", \
            "0.189762, 0.206591, 0.243939, 0.325075, 0.50604, 0.933591, 1.93463, 4.20638", \
            "0.248289, 0.266193, 0.305299, 0.3897, 0.570783, 0.973457, 1.94101, 4.20656" \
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
            "0.0435946, 0.0488326, 0.0599137, 0.0827841, 0.129869, 0.228931, 0.444749, 0.925525", \
            "0.0464649, 0.051691, 0.0627588, 0.0856087, 0.132678, 0.231734, 0.447549, 0.928328", \
            "0.0511263, 0.0563185, 0.0673427, 0.0901571, 0.137195, 0.236244, 0.452061, 0.932839", \
            "0.0590173, 0.0640637, 0.074921, 0.0976086, 0.144601, 0.243642, 0.459465, 0.940257", \
            "0.0729988, 0.0779277, 0.0882649, 0.110479, 0.157297, 0.256353, 0.472211, 0.953023", \
            "0.0939249, 0.0993268, 0.110593, 0.133278, 0.179491, 0.278511, 0.494456, 0.975321", \
            "0.122789, 0.129218, 0.142421, 0.1683, 0.217979, 0.317092, 0.533277, 1.0143", \
            "0.159402, 0.167555, 0.184275, 0.216453, 0.275396, 0.383582, 0.600765, 1.08226", \
            "0.202399, 0.213009, 0.234823, 0.276901, 0.352668, 0.483219, 0.71741, 1.20043", \
            "0.247996, 0.261973, 0.29083, 0.34681, 0.447646, 0.617447, 0.898454, 1.40474" \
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
            "0.0571106, 0.0621506, 0.0734026, 0.0983152, 0.15364, 0.277651, 0.558702, 1.19487", \
            "0.056803, 0.0618539, 0.0731316, 0.0981131, 0.153525, 0.277631, 0.558628, 1.19497", \
            "0.056357, 0.0614494, 0.0727978, 0.097866, 0.153386, 0.277589, 0.558688, 1.19489", \
            "0.0561725, 0.0610825, 0.0722229, 0.0974663, 0.153193, 0.277558, 0.558719, 1.19499", \
            "0.0585121, 0.0629693, 0.0733312, 0.097384, 0.152814, 0.277452, 0.558687, 1.19489", \
            "0.0670637, 0.0709052, 0.0797553, 0.101509, 0.153943, 0.277261, 0.558703, 1.1948", \
            "0.0833518, 0.087307, 0.0962643, 0.116398, 0.163259, 0.279773, 0.558653, 1.19488", \
            "0.109752, 0.114245, 0.124192, 0.145627, 0.191739, 0.296522, 0.561772, 1.19494", \
            "0.150327, 0.155834, 0.167921, 0.193081, 0.243723, 0.347495, 0.587669, 1.1967", \
            "0.210588, 0.217982, 0.233628, 0.265285, 0.326253, 0.440894, 0.672154, 1.23011" \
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
            "0.113219, 0.130634, 0.169848, 0.257934, 0.456171, 0.902154, 1.90835, 4.1793", \
            "0.113246, 0.130618, 0.169848, 0.257905, 0.456104, 0.902101, 1.90827, 4.17985", \
            "0.113267, 0.130644, 0.169851, 0.257947, 0.45619, 0.902152, 1.90841, 4.17988", \
            "0.113312, 0.1307, 0.16987, 0.257917, 0.456151, 0.90216, 1.90844, 4.17933", \
            "0.113435, 0.130789, 0.169918, 0.257951, 0.456125, 0.902161, 1.90833, 4.17993", \
            "0.11411, 0.131279, 0.170142, 0.258004, 0.45617, 0.901927, 1.90839, 4.17961", \
            "0.120462, 0.136725, 0.17393, 0.259135, 0.456181, 0.902144, 1.90832, 4.18001", \
            "0.139346, 0.155373, 0.190515, 0.27102, 0.460351, 0.902131, 1.90842, 4.17951", \
            "0.172918, 0.189449, 0.226081, 0.306622, 0.484729, 0.909234, 1.90835, 4.17951", \
            "0.233217, 0.250763, 0.289429, 0.372849, 0.552595, 0.951774, 1.91558, 4.18001" \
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
            "0.0577249, 0.0627115, 0.0738543, 0.0986138, 0.153786, 0.277686, 0.558702, 1.19486", \
            "0.0571798, 0.0622333, 0.0734759, 0.0983682, 0.153606, 0.277663, 0.558683, 1.19486", \
            "0.0559936, 0.0612732, 0.0728061, 0.0979391, 0.153409, 0.277594, 0.558642, 1.19488", \
            "0.0560346, 0.0607636, 0.0717243, 0.0971749, 0.15316, 0.277492, 0.558697, 1.1949", \
            "0.0605487, 0.0645488, 0.0740914, 0.0971247, 0.15248, 0.27741, 0.558661, 1.19495", \
            "0.0741777, 0.077606, 0.0853922, 0.104867, 0.154402, 0.277069, 0.55858, 1.1949", \
            "0.0964772, 0.100739, 0.109917, 0.12902, 0.170772, 0.280834, 0.558631, 1.19496", \
            "0.12973, 0.135104, 0.146692, 0.170072, 0.215239, 0.309541, 0.562641, 1.19494", \
            "0.177863, 0.184983, 0.200204, 0.230281, 0.286631, 0.388204, 0.605575, 1.19631", \
            "0.246877, 0.256535, 0.276939, 0.316972, 0.39027, 0.517498, 0.736654, 1.24997" \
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
            "0.17189, 0.184886, 0.213936, 0.278749, 0.4238, 0.7493, 1.48308, 3.13918", \
            "0.174105, 0.187136, 0.216265, 0.281162, 0.426317, 0.751901, 1.48576, 3.1419", \
            "0.178472, 0.191537, 0.220746, 0.285786, 0.431085, 0.756806, 1.49073, 3.14697", \
            "0.186673, 0.19976, 0.229034, 0.294183, 0.439692, 0.765608, 1.49965, 3.15587", \
            "0.201074, 0.214166, 0.243444, 0.30867, 0.454348, 0.78051, 1.51476, 3.17099", \
            "0.2253, 0.23837, 0.267577, 0.33277, 0.478494, 0.804883, 1.53939, 3.19583", \
            "0.266333, 0.279442, 0.308684, 0.373823, 0.519494, 0.845976, 1.58076, 3.23767", \
            "0.329045, 0.344128, 0.376715, 0.444806, 0.590706, 0.917281, 1.65239, 3.30948", \
            "0.415181, 0.433809, 0.473342, 0.554011, 0.713842, 1.04174, 1.77724, 3.43471", \
            "0.526142, 0.550673, 0.602299, 0.705006, 0.898513, 1.25812, 1.99534, 3.65376" \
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
            "0.136615, 0.154225, 0.193769, 0.282325, 0.481093, 0.927459, 1.93448, 4.2065", \
            "0.136617, 0.154224, 0.193734, 0.282317, 0.481087, 0.927582, 1.93447, 4.20685", \
            "0.136619, 0.154239, 0.193781, 0.282268, 0.481093, 0.927216, 1.93455, 4.20663", \
            "0.136627, 0.15419, 0.193768, 0.282328, 0.481094, 0.927619, 1.93457, 4.20637", \
            "0.136675, 0.154252, 0.193785, 0.282326, 0.48104, 0.927648, 1.93456, 4.2058", \
            "0.137258, 0.154691, 0.1939, 0.282284, 0.481086, 0.927653, 1.93457, 4.20644", \
            "0.145192, 0.161563, 0.19877, 0.283852, 0.481113, 0.927646, 1.93458, 4.20688", \
            "0.170414, 0.186061, 0.219838, 0.298804, 0.48614, 0.927586, 1.93456, 4.20625", \
            "0.215739, 0.232699, 0.269203, 0.346762, 0.517047, 0.934681, 1.93464, 4.20657", \
            "0.287729, 0.307536, 0.349123, 0.434768, 0.607372, 0.987123, 1.94018, 4.20634" \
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
            "0.0449925, 0.0495718, 0.0600606, 0.0840445, 0.138882, 0.263387, 0.545145, 1.18148", \
            "0.0449652, 0.0495466, 0.0600406, 0.0840345, 0.138879, 0.263313, 0.54513, 1.1814", \
            "0.0448469, 0.0494627, 0.0599981, 0.0840206, 0.138875, 0.263368, 0.545154, 1.18144", \
            "0.0449756, 0.0494736, 0.0598566, 0.0839509, 0.138874, 0.263388, 0.545175, 1.1817", \
            "0.0477932, 0.0519553, 0.0616874, 0.0846731, 0.138838, 0.263375, 0.545148, 1.18174", \
            "0.0567774, 0.0606395, 0.0693251, 0.0900399, 0.141036, 0.263379, 0.54516, 1.18135", \
            "0.0731513, 0.0771928, 0.0863013, 0.10637, 0.152172, 0.267053, 0.545169, 1.18162", \
            "0.0996948, 0.104388, 0.11468, 0.136498, 0.182471, 0.285827, 0.54909, 1.18173", \
            "0.140104, 0.146051, 0.158716, 0.184572, 0.235647, 0.339222, 0.576838, 1.18372", \
            "0.20057, 0.208213, 0.224426, 0.257098, 0.319098, 0.434049, 0.663693, 1.21876" \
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
            "0.142131, 0.155328, 0.184665, 0.249742, 0.394899, 0.720364, 1.45401, 3.10996", \
            "0.144072, 0.157347, 0.18684, 0.25217, 0.397618, 0.723302, 1.45712, 3.11314", \
            "0.147768, 0.161102, 0.190745, 0.256363, 0.402208, 0.72825, 1.46233, 3.11842", \
            "0.155106, 0.168449, 0.198139, 0.263973, 0.410255, 0.736788, 1.47123, 3.12745", \
            "0.168765, 0.182029, 0.211628, 0.277442, 0.424005, 0.751105, 1.48602, 3.14268", \
            "0.192484, 0.20564, 0.235031, 0.300582, 0.447073, 0.77455, 1.51012, 3.16723", \
            "0.232143, 0.245952, 0.275603, 0.340946, 0.487062, 0.814557, 1.55067, 3.20849", \
            "0.287979, 0.304377, 0.339192, 0.410803, 0.557513, 0.884752, 1.62115, 3.27956", \
            "0.362262, 0.383317, 0.427043, 0.513232, 0.678635, 1.00836, 1.74479, 3.40388", \
            "0.454961, 0.483075, 0.541059, 0.653009, 0.856338, 1.22341, 1.96197, 3.6215" \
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
            "0.113146, 0.130591, 0.169828, 0.25785, 0.456161, 0.902171, 1.90837, 4.17999", \
            "0.11318, 0.130607, 0.169837, 0.257938, 0.456148, 0.902148, 1.90835, 4.17994", \
            "0.113198, 0.13062, 0.169822, 0.257936, 0.456173, 0.9021, 1.90841, 4.18", \
            "0.113218, 0.130633, 0.169844, 0.257951, 0.456129, 0.902168, 1.90838, 4.18", \
            "0.113333, 0.130712, 0.169861, 0.257948, 0.456158, 0.90217, 1.90835, 4.17961", \
            "0.115196, 0.131889, 0.170393, 0.257999, 0.456177, 0.902149, 1.90833, 4.17952", \
            "0.126484, 0.142006, 0.177864, 0.261156, 0.456191, 0.902135, 1.90847, 4.18024", \
            "0.154162, 0.16992, 0.203917, 0.279389, 0.463228, 0.902157, 1.90844, 4.17971", \
            "0.20031, 0.217453, 0.2542, 0.331291, 0.497715, 0.911322, 1.9085, 4.18019", \
            "0.270575, 0.29103, 0.333752, 0.420096, 0.591903, 0.967081, 1.91528, 4.18" \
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
            "0.0380915, 0.0423068, 0.0514449, 0.0711179, 0.113963, 0.208768, 0.421321, 0.900105", \
            "0.0427334, 0.0469548, 0.0561136, 0.0758203, 0.118703, 0.213535, 0.4261, 0.904882", \
            "0.0510533, 0.0552016, 0.0643209, 0.0840562, 0.126996, 0.221871, 0.434464, 0.913265", \
            "0.0653506, 0.0698887, 0.0790558, 0.0985511, 0.14151, 0.236433, 0.449061, 0.927882", \
            "0.0833432, 0.0892781, 0.101298, 0.124017, 0.167037, 0.261931, 0.47455, 0.95338", \
            "0.104576, 0.112407, 0.128301, 0.15833, 0.211112, 0.306722, 0.519165, 0.997907", \
            "0.128266, 0.138594, 0.159639, 0.199544, 0.269585, 0.385035, 0.597519, 1.07585", \
            "0.152075, 0.165673, 0.193488, 0.2465, 0.339836, 0.492966, 0.735413, 1.21251", \
            "0.170548, 0.188458, 0.22516, 0.295385, 0.419613, 0.623805, 0.944159, 1.45272" \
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
            "0.0451747, 0.0497162, 0.0601511, 0.0840795, 0.138887, 0.263379, 0.54496, 1.18139", \
            "0.0450563, 0.0496293, 0.0601019, 0.0840514, 0.138863, 0.263378, 0.545132, 1.18168", \
            "0.0446465, 0.0493605, 0.0599784, 0.084015, 0.13888, 0.263304, 0.545127, 1.18168", \
            "0.0450865, 0.0494575, 0.0597132, 0.0838979, 0.138828, 0.263311, 0.545154, 1.18148", \
            "0.0506211, 0.0543441, 0.0632238, 0.0850675, 0.1388, 0.26338, 0.545115, 1.18135", \
            "0.0645179, 0.0682873, 0.0763205, 0.0947385, 0.142393, 0.26337, 0.545176, 1.18167", \
            "0.0862584, 0.0907961, 0.100535, 0.120354, 0.161386, 0.268834, 0.54516, 1.18158", \
            "0.118619, 0.124497, 0.136757, 0.161227, 0.207643, 0.300509, 0.550491, 1.18169", \
            "0.165652, 0.173324, 0.189384, 0.220938, 0.278832, 0.381465, 0.596481, 1.18352", \
            "0.233368, 0.243739, 0.265212, 0.30714, 0.382444, 0.511138, 0.730487, 1.24028" \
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
