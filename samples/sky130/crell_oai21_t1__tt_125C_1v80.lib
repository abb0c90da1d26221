/* Written by Crell from its own ngspice runs; header from the kit's Liberty. */
library ("crell_oai21_t1__tt_125C_1v80") {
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
  cell ("crell_oai21_t1") {
    area : 3.6135;
    cell_leakage_power : 94.6043;
    leakage_power () {
      value : 0.0575717;
      when : "!A&!B&!C";
    }
    leakage_power () {
      value : 0.102038;
      when : "!A&!B&C";
    }
    leakage_power () {
      value : 0.102038;
      when : "!A&B&!C";
    }
    leakage_power () {
      value : 0.102398;
      when : "!A&B&C";
    }
    leakage_power () {
      value : 0.0782638;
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
      capacitance : 0.00220014;
      rise_capacitance : 0.00222803;
      fall_capacitance : 0.00217226;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : input;
      capacitance : 0.00223092;
      rise_capacitance : 0.00223349;
      fall_capacitance : 0.00222834;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("C") {
      direction : input;
      capacitance : 0.00222562;
      rise_capacitance : 0.00222131;
      fall_capacitance : 0.00222993;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "!(A&(B|C))";
      max_capacitance : 0.0976671;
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
            "0.0307279, 0.0337546, 0.0404448, 0.0551846, 0.0878997, 0.161059, 0.326404, 0.698364", \
            "0.0327772, 0.0358179, 0.0425362, 0.0573142, 0.0900709, 0.163251, 0.328582, 0.700563", \
            "0.0366025, 0.0396414, 0.0463622, 0.0611577, 0.0939485, 0.167163, 0.332489, 0.70448", \
            "0.0437415, 0.0467321, 0.0533744, 0.068115, 0.100871, 0.174078, 0.339397, 0.711387", \
            "0.0526595, 0.0566791, 0.0649178, 0.0807023, 0.113285, 0.186361, 0.351577, 0.723521", \
            "0.0615071, 0.0667288, 0.0775057, 0.0983252, 0.135491, 0.208207, 0.373082, 0.744836", \
            "0.0690509, 0.0756157, 0.0893562, 0.116355, 0.165286, 0.247129, 0.411157, 0.782346", \
            "0.0736123, 0.0817126, 0.0987339, 0.132607, 0.195695, 0.30331, 0.478813, 0.848652", \
            "0.0722711, 0.0820112, 0.102623, 0.144291, 0.223013, 0.36193, 0.588191, 0.966153", \
            "0.0605111, 0.0722192, 0.0970868, 0.147245, 0.242769, 0.416074, 0.710018, 1.17221" \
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
            "0.042076, 0.0463545, 0.0561018, 0.0780659, 0.127677, 0.239675, 0.492839, 1.06519", \
            "0.0419529, 0.046276, 0.0560803, 0.0780879, 0.127677, 0.239673, 0.493034, 1.06492", \
            "0.0424868, 0.0465374, 0.0560112, 0.0780564, 0.127657, 0.239667, 0.49265, 1.06478", \
            "0.0470063, 0.050541, 0.0588813, 0.0789299, 0.127628, 0.239655, 0.492821, 1.06517", \
            "0.0586495, 0.0615115, 0.0686225, 0.0860191, 0.129841, 0.239653, 0.492895, 1.06492", \
            "0.0779736, 0.0816971, 0.0895305, 0.105042, 0.142922, 0.242453, 0.492685, 1.06515", \
            "0.103311, 0.1082, 0.118573, 0.13907, 0.176573, 0.263204, 0.494665, 1.06516", \
            "0.138029, 0.144293, 0.157634, 0.184548, 0.234164, 0.319305, 0.522562, 1.06518", \
            "0.188019, 0.195788, 0.212382, 0.246359, 0.311014, 0.422233, 0.611719, 1.09482", \
            "0.262842, 0.272455, 0.292988, 0.334872, 0.415806, 0.56086, 0.796696, 1.22616" \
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
            "0.0530446, 0.0578024, 0.0682344, 0.0909895, 0.141095, 0.252724, 0.503796, 1.07013", \
            "0.0554595, 0.0602431, 0.0707269, 0.0935718, 0.14378, 0.255492, 0.506609, 1.07297", \
            "0.0595249, 0.064326, 0.0748634, 0.0978084, 0.148152, 0.259975, 0.511181, 1.07762", \
            "0.0660851, 0.0708853, 0.0814378, 0.104454, 0.154938, 0.266929, 0.518269, 1.08472", \
            "0.0773475, 0.0821193, 0.0925672, 0.11555, 0.166126, 0.278272, 0.529748, 1.09633", \
            "0.0936829, 0.0991714, 0.110873, 0.135115, 0.185625, 0.297837, 0.54944, 1.11613", \
            "0.117108, 0.123644, 0.137336, 0.165003, 0.219923, 0.332369, 0.583908, 1.1506", \
            "0.149574, 0.157773, 0.17483, 0.208441, 0.272062, 0.39347, 0.644777, 1.21115", \
            "0.195507, 0.205832, 0.227344, 0.269611, 0.347703, 0.488111, 0.752628, 1.31778", \
            "0.263776, 0.276603, 0.303438, 0.356449, 0.454463, 0.625964, 0.928117, 1.50636" \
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
            "0.0415043, 0.0473805, 0.0606251, 0.0904085, 0.157582, 0.308983, 0.650419, 1.42182", \
            "0.0415023, 0.0473653, 0.0606221, 0.0904069, 0.157555, 0.30898, 0.650607, 1.42185", \
            "0.0414738, 0.0473531, 0.0606074, 0.0903914, 0.15755, 0.308958, 0.650555, 1.42192", \
            "0.0413892, 0.047263, 0.0605461, 0.0903807, 0.157577, 0.308982, 0.650708, 1.42181", \
            "0.0441757, 0.0495954, 0.062079, 0.0908188, 0.157575, 0.308969, 0.650644, 1.42194", \
            "0.0529163, 0.0581038, 0.0693784, 0.095766, 0.159224, 0.308953, 0.650611, 1.42184", \
            "0.0688455, 0.0741516, 0.0858636, 0.111453, 0.169153, 0.311605, 0.650664, 1.42186", \
            "0.096499, 0.102347, 0.114902, 0.141406, 0.198184, 0.328134, 0.652949, 1.42196", \
            "0.140879, 0.147772, 0.162444, 0.192173, 0.251821, 0.377759, 0.676502, 1.42266", \
            "0.209143, 0.217846, 0.236053, 0.27228, 0.340853, 0.473237, 0.754158, 1.45047" \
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
            "0.0336506, 0.0398299, 0.0534048, 0.0832206, 0.149571, 0.298392, 0.634058, 1.39193", \
            "0.0347983, 0.0409826, 0.0546295, 0.0846194, 0.151148, 0.300088, 0.635852, 1.39371", \
            "0.0374632, 0.0435405, 0.0571232, 0.0871698, 0.153852, 0.302967, 0.63879, 1.39677", \
            "0.043102, 0.0490172, 0.0622494, 0.0920977, 0.158764, 0.308004, 0.643956, 1.40199", \
            "0.0488927, 0.0565967, 0.0720215, 0.101721, 0.167974, 0.317061, 0.653007, 1.41104", \
            "0.0544449, 0.0639361, 0.0830028, 0.118752, 0.185323, 0.333574, 0.669143, 1.42701", \
            "0.0592112, 0.0705638, 0.0936896, 0.137906, 0.216576, 0.36417, 0.698271, 1.45534", \
            "0.0619289, 0.075569, 0.10321, 0.156563, 0.253995, 0.420453, 0.751533, 1.50599", \
            "0.0589884, 0.0757203, 0.109265, 0.173258, 0.291148, 0.498209, 0.849286, 1.59821", \
            "0.0435296, 0.0643018, 0.105658, 0.183822, 0.325229, 0.577435, 1.00864, 1.76655" \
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
            "0.0426758, 0.0513473, 0.0707924, 0.114723, 0.213732, 0.437061, 0.941672, 2.08108", \
            "0.0425199, 0.0512473, 0.0708275, 0.114673, 0.213692, 0.437064, 0.941592, 2.07954", \
            "0.0424287, 0.0508613, 0.0706488, 0.114721, 0.213712, 0.437069, 0.941635, 2.08099", \
            "0.0464615, 0.0538161, 0.0714892, 0.114486, 0.213734, 0.437056, 0.941224, 2.08042", \
            "0.0573022, 0.0635648, 0.078996, 0.117459, 0.21362, 0.437075, 0.941595, 2.0811", \
            "0.0684394, 0.0780284, 0.0972977, 0.131548, 0.218432, 0.436757, 0.941604, 2.08114", \
            "0.0844214, 0.0955198, 0.118193, 0.161448, 0.241426, 0.441904, 0.94166, 2.08116", \
            "0.110213, 0.12258, 0.148584, 0.199883, 0.293506, 0.476622, 0.943924, 2.0809", \
            "0.151827, 0.16591, 0.19522, 0.254064, 0.366186, 0.5628, 0.989284, 2.08101", \
            "0.218123, 0.234709, 0.268962, 0.336265, 0.466137, 0.704948, 1.12659, 2.12519" \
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
            "0.0300087, 0.0345563, 0.0445962, 0.066793, 0.116308, 0.227457, 0.478226, 1.04439", \
            "0.0321366, 0.0367324, 0.0468831, 0.0692328, 0.118899, 0.230153, 0.480958, 1.04718", \
            "0.0360991, 0.0407103, 0.0509259, 0.073416, 0.123255, 0.234663, 0.485551, 1.05181", \
            "0.0437074, 0.048186, 0.0583075, 0.080836, 0.130816, 0.242379, 0.493382, 1.05971", \
            "0.0541816, 0.0600741, 0.0717857, 0.0943046, 0.144217, 0.255869, 0.506979, 1.07335", \
            "0.0677554, 0.0752658, 0.0901883, 0.117869, 0.168357, 0.279739, 0.530804, 1.09718", \
            "0.0860339, 0.0955185, 0.114462, 0.149529, 0.210812, 0.322337, 0.572827, 1.13891", \
            "0.110902, 0.123024, 0.147056, 0.191499, 0.269139, 0.398777, 0.647447, 1.21239", \
            "0.145834, 0.161227, 0.191695, 0.248148, 0.34628, 0.510445, 0.780851, 1.34258", \
            "0.196323, 0.21559, 0.254011, 0.325354, 0.450195, 0.657709, 0.997606, 1.57397" \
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
            "0.0256106, 0.0314225, 0.0445866, 0.0742234, 0.141138, 0.292225, 0.633578, 1.40439", \
            "0.02558, 0.0314055, 0.0445796, 0.0742255, 0.14116, 0.292187, 0.633391, 1.4044", \
            "0.025401, 0.0313149, 0.0445458, 0.0742186, 0.141198, 0.292283, 0.633396, 1.40437", \
            "0.0277822, 0.0328276, 0.0449315, 0.074199, 0.141203, 0.292274, 0.633333, 1.4039", \
            "0.0352719, 0.0401619, 0.0504197, 0.0761729, 0.141127, 0.292236, 0.633555, 1.4045", \
            "0.0463424, 0.0521902, 0.0641951, 0.087461, 0.145057, 0.292196, 0.633579, 1.40444", \
            "0.0647239, 0.071649, 0.0854904, 0.11226, 0.164326, 0.296683, 0.633604, 1.40449", \
            "0.0938606, 0.102511, 0.119427, 0.150813, 0.208875, 0.326251, 0.636422, 1.40459", \
            "0.139624, 0.150699, 0.172199, 0.211036, 0.27935, 0.40334, 0.676238, 1.40465", \
            "0.211878, 0.226232, 0.25407, 0.303936, 0.388435, 0.533115, 0.798468, 1.44623" \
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
            "0.0467511, 0.052827, 0.0662456, 0.095893, 0.162133, 0.310899, 0.646593, 1.40455", \
            "0.0484243, 0.0545758, 0.0681245, 0.0979543, 0.164359, 0.313242, 0.648983, 1.40697", \
            "0.0509399, 0.0571245, 0.0707824, 0.100809, 0.167425, 0.316444, 0.652323, 1.41037", \
            "0.0547861, 0.0609766, 0.0746335, 0.104793, 0.171653, 0.320946, 0.656948, 1.41506", \
            "0.0586188, 0.0659398, 0.0810185, 0.111212, 0.178185, 0.327711, 0.663936, 1.42218", \
            "0.0609311, 0.0694835, 0.0871167, 0.121892, 0.189688, 0.339205, 0.675578, 1.43395", \
            "0.06204, 0.0720461, 0.0926172, 0.133049, 0.209866, 0.360073, 0.696128, 1.45438", \
            "0.0608711, 0.0727295, 0.0969146, 0.14404, 0.23311, 0.398442, 0.733383, 1.49077", \
            "0.0522956, 0.0667962, 0.0961765, 0.152431, 0.25662, 0.448032, 0.801648, 1.55626", \
            "0.0264481, 0.0444758, 0.0809937, 0.150323, 0.275517, 0.499639, 0.906666, 1.67523" \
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
            "0.0429479, 0.0514937, 0.070886, 0.114743, 0.213674, 0.437066, 0.941654, 2.08123", \
            "0.0429712, 0.0515163, 0.0709202, 0.114701, 0.213724, 0.43703, 0.94164, 2.08124", \
            "0.0431089, 0.0516104, 0.0709405, 0.114725, 0.213674, 0.43705, 0.941536, 2.08115", \
            "0.0452354, 0.0530016, 0.0713587, 0.114719, 0.213685, 0.437068, 0.941437, 2.08113", \
            "0.053578, 0.0602547, 0.0766693, 0.11694, 0.213737, 0.437052, 0.941168, 2.08114", \
            "0.0683751, 0.0755968, 0.0915371, 0.127173, 0.217704, 0.437077, 0.941653, 2.08124", \
            "0.0884119, 0.096313, 0.114026, 0.151967, 0.234455, 0.441735, 0.941656, 2.08123", \
            "0.117748, 0.126348, 0.145696, 0.187803, 0.275206, 0.466732, 0.944844, 2.08072", \
            "0.162276, 0.171801, 0.193036, 0.239306, 0.336687, 0.531846, 0.978407, 2.08153", \
            "0.230663, 0.241564, 0.265971, 0.317884, 0.425463, 0.643577, 1.07848, 2.11871" \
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
            "0.0432709, 0.0479361, 0.0582135, 0.0807733, 0.130706, 0.242229, 0.493251, 1.05955", \
            "0.0452874, 0.0499764, 0.0602931, 0.0829013, 0.132881, 0.244428, 0.495478, 1.06178", \
            "0.0491873, 0.0539042, 0.0642694, 0.0869497, 0.137005, 0.248603, 0.499667, 1.066", \
            "0.0565603, 0.0612822, 0.0716703, 0.0943963, 0.144517, 0.256185, 0.507288, 1.07364", \
            "0.0703377, 0.0751661, 0.0853257, 0.107956, 0.158033, 0.269685, 0.520812, 1.08718", \
            "0.0895172, 0.0956114, 0.108209, 0.132676, 0.182328, 0.293709, 0.544685, 1.11098", \
            "0.115123, 0.122736, 0.138538, 0.169421, 0.225979, 0.336571, 0.586866, 1.15281", \
            "0.150441, 0.159943, 0.179693, 0.218374, 0.289594, 0.413451, 0.66179, 1.22648", \
            "0.200843, 0.212642, 0.237247, 0.285586, 0.374766, 0.530539, 0.795653, 1.35689", \
            "0.275382, 0.28996, 0.320428, 0.380551, 0.492001, 0.687039, 1.01661, 1.58893" \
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
            "0.0415932, 0.04744, 0.0606315, 0.0903902, 0.157574, 0.308978, 0.650682, 1.42177", \
            "0.0415944, 0.0474517, 0.0606557, 0.0904102, 0.157555, 0.308845, 0.650658, 1.42184", \
            "0.0414987, 0.0474132, 0.0606584, 0.0904091, 0.157509, 0.308853, 0.65064, 1.42183", \
            "0.0417672, 0.0474093, 0.0604505, 0.0903882, 0.15756, 0.308919, 0.650506, 1.42169", \
            "0.0471564, 0.0520989, 0.0636424, 0.0912072, 0.157583, 0.308961, 0.650609, 1.42195", \
            "0.0599778, 0.0653197, 0.0761856, 0.100102, 0.160126, 0.30897, 0.650518, 1.42185", \
            "0.079877, 0.0860895, 0.0989193, 0.124475, 0.177096, 0.312544, 0.650607, 1.42192", \
            "0.111472, 0.119011, 0.134351, 0.164105, 0.220801, 0.339723, 0.652853, 1.42157", \
            "0.160836, 0.170419, 0.189618, 0.225792, 0.291973, 0.414626, 0.690631, 1.42167", \
            "0.237974, 0.250678, 0.275721, 0.321661, 0.402145, 0.544624, 0.809999, 1.46268" \
          );
        }
      }
    }
  }
}
