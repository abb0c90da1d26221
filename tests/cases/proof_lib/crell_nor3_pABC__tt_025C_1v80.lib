/* Written by Crell from its own ngspice runs; header from the kit's Liberty. */
library ("crell_nor3_pABC__tt_025C_1v80") {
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
  cell ("crell_nor3_pABC") {
    area : 3.6135;
    cell_leakage_power : 0.691858;
    leakage_power () {
      value : 0.000242531;
      when : "!A&!B&!C";
    }
    leakage_power () {
      value : 1.2557;
      when : "!A&!B&C";
    }
    leakage_power () {
      value : 1.36585;
      when : "!A&B&!C";
    }
    leakage_power () {
      value : 0.0601026;
      when : "!A&B&C";
    }
    leakage_power () {
      value : 2.69046;
      when : "A&!B&!C";
    }
    leakage_power () {
      value : 0.0655441;
      when : "A&!B&C";
    }
    leakage_power () {
      value : 0.0655412;
      when : "A&B&!C";
    }
    leakage_power () {
      value : 0.0314313;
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
      capacitance : 0.0021585;
      rise_capacitance : 0.0021627;
      fall_capacitance : 0.00215429;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : input;
      capacitance : 0.00214596;
      rise_capacitance : 0.00213847;
      fall_capacitance : 0.00215345;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("C") {
      direction : input;
      capacitance : 0.00214218;
      rise_capacitance : 0.00213217;
      fall_capacitance : 0.00215219;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "!(A|B|C)";
      max_capacitance : 0.0631221;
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
            "0.0448753, 0.0549526, 0.0774278, 0.127034, 0.237382, 0.484725, 1.04251, 2.30161", \
            "0.0456889, 0.0557126, 0.0782627, 0.128141, 0.238832, 0.486462, 1.04441, 2.3037", \
            "0.048453, 0.0582317, 0.0805933, 0.130547, 0.241549, 0.489547, 1.04768, 2.30706", \
            "0.0550373, 0.0642346, 0.0860265, 0.13566, 0.246715, 0.49502, 1.05349, 2.31308", \
            "0.0676754, 0.0771828, 0.0973316, 0.146041, 0.256585, 0.504884, 1.06361, 2.32337", \
            "0.0828317, 0.0948232, 0.118797, 0.166153, 0.275397, 0.522928, 1.08156, 2.34156", \
            "0.100078, 0.115263, 0.14574, 0.202572, 0.31075, 0.556242, 1.11373, 2.37336", \
            "0.11992, 0.138584, 0.176473, 0.248331, 0.375014, 0.617789, 1.17208, 2.42992", \
            "0.144497, 0.166553, 0.212116, 0.300553, 0.460248, 0.730459, 1.27862, 2.53159", \
            "0.176358, 0.202484, 0.255998, 0.361437, 0.558179, 0.898227, 1.47293, 2.71546" \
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
            "0.0688395, 0.0832798, 0.115144, 0.185269, 0.342048, 0.694695, 1.49237, 3.29256", \
            "0.0681673, 0.0827781, 0.114909, 0.185151, 0.341832, 0.694843, 1.49247, 3.29406", \
            "0.0669209, 0.0817706, 0.114374, 0.185111, 0.341975, 0.694834, 1.492, 3.2924", \
            "0.0673411, 0.081007, 0.112861, 0.184812, 0.341982, 0.694755, 1.49174, 3.2928", \
            "0.0735753, 0.0858625, 0.114669, 0.183319, 0.341783, 0.695195, 1.49183, 3.29257", \
            "0.0890491, 0.100079, 0.125854, 0.187922, 0.340914, 0.694879, 1.49201, 3.29398", \
            "0.102722, 0.118709, 0.151235, 0.208719, 0.347646, 0.695125, 1.49216, 3.29306", \
            "0.125266, 0.143834, 0.18131, 0.252076, 0.381972, 0.700806, 1.49192, 3.29248", \
            "0.158726, 0.179994, 0.224185, 0.30892, 0.460244, 0.752221, 1.49489, 3.29234", \
            "0.211072, 0.234653, 0.284862, 0.385336, 0.569652, 0.884804, 1.55998, 3.29339" \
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
            "0.0167677, 0.0190846, 0.024169, 0.0353548, 0.0603015, 0.116341, 0.242822, 0.528429", \
            "0.019593, 0.0219292, 0.0270612, 0.0383207, 0.0633322, 0.119406, 0.245904, 0.53153", \
            "0.0245946, 0.0269862, 0.0321291, 0.0434449, 0.0685216, 0.124638, 0.251194, 0.536853", \
            "0.0312148, 0.0345135, 0.0408288, 0.0523967, 0.0775203, 0.133689, 0.260241, 0.54595", \
            "0.0392573, 0.0437218, 0.0522566, 0.0673167, 0.0932438, 0.149413, 0.275946, 0.561575", \
            "0.0487657, 0.0547456, 0.0662335, 0.0866201, 0.119935, 0.176926, 0.303396, 0.58896", \
            "0.0596887, 0.067652, 0.0830493, 0.11034, 0.155179, 0.225058, 0.351387, 0.636767", \
            "0.0715361, 0.0821858, 0.102678, 0.139092, 0.199244, 0.292902, 0.435938, 0.720548", \
            "0.0828343, 0.0969999, 0.124398, 0.172978, 0.253166, 0.378506, 0.568897, 0.867731", \
            "0.0905371, 0.109271, 0.145608, 0.210279, 0.317128, 0.484257, 0.738537, 1.11992" \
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
            "0.011222, 0.0140409, 0.0204242, 0.0348284, 0.067422, 0.140948, 0.307171, 0.682472", \
            "0.0112249, 0.014042, 0.0204165, 0.0348376, 0.0674193, 0.140965, 0.307188, 0.682558", \
            "0.0128089, 0.0150988, 0.0207898, 0.0348276, 0.0674097, 0.140975, 0.307123, 0.68248", \
            "0.017335, 0.0195327, 0.0240584, 0.0361714, 0.0674216, 0.140955, 0.307125, 0.682517", \
            "0.0240467, 0.0269036, 0.0324751, 0.0428602, 0.0698507, 0.140979, 0.307181, 0.682587", \
            "0.0340469, 0.0377602, 0.0449816, 0.058046, 0.0815133, 0.143976, 0.307134, 0.682435", \
            "0.0492237, 0.0540488, 0.0634065, 0.0802997, 0.108945, 0.161796, 0.309344, 0.682607", \
            "0.0724831, 0.078842, 0.0910635, 0.112879, 0.149779, 0.209783, 0.333577, 0.68259", \
            "0.108497, 0.116979, 0.13312, 0.161623, 0.209074, 0.286398, 0.409379, 0.710395", \
            "0.165172, 0.176342, 0.197836, 0.235478, 0.297295, 0.396713, 0.554558, 0.820727" \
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
            "0.0765673, 0.0866235, 0.108908, 0.158219, 0.268314, 0.515506, 1.07319, 2.3322", \
            "0.077819, 0.0879061, 0.110271, 0.159803, 0.270161, 0.517548, 1.07531, 2.3344", \
            "0.0809036, 0.0909528, 0.113313, 0.162952, 0.273572, 0.521237, 1.0792, 2.3384", \
            "0.0867744, 0.096737, 0.118975, 0.168556, 0.279327, 0.527306, 1.08554, 2.34495", \
            "0.0965884, 0.1066, 0.128761, 0.178159, 0.288864, 0.537054, 1.09557, 2.35522", \
            "0.108849, 0.12072, 0.145272, 0.194951, 0.305515, 0.553787, 1.11265, 2.37259", \
            "0.122255, 0.136522, 0.165625, 0.223005, 0.335169, 0.583361, 1.14246, 2.40282", \
            "0.137136, 0.155063, 0.191096, 0.259477, 0.386828, 0.636446, 1.19537, 2.45585", \
            "0.159194, 0.180534, 0.224103, 0.307563, 0.458616, 0.73194, 1.29, 2.54977", \
            "0.190996, 0.216264, 0.268021, 0.368543, 0.552496, 0.874662, 1.45942, 2.71686" \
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
            "0.0717203, 0.0852934, 0.116038, 0.185428, 0.34204, 0.694986, 1.49281, 3.29412", \
            "0.0717465, 0.0853126, 0.116045, 0.185436, 0.342003, 0.695171, 1.49253, 3.29358", \
            "0.0717955, 0.0853343, 0.116054, 0.185428, 0.342044, 0.694938, 1.49283, 3.29385", \
            "0.0720613, 0.0855372, 0.116114, 0.185436, 0.342047, 0.695002, 1.49265, 3.29414", \
            "0.0757498, 0.0882104, 0.117167, 0.185574, 0.341953, 0.694755, 1.49272, 3.29425", \
            "0.0878008, 0.0987298, 0.125222, 0.189157, 0.342126, 0.695214, 1.49284, 3.29393", \
            "0.109063, 0.121142, 0.147338, 0.204165, 0.347757, 0.694914, 1.4928, 3.29388", \
            "0.138066, 0.151716, 0.180897, 0.241693, 0.372126, 0.700459, 1.49288, 3.29417", \
            "0.175741, 0.191636, 0.225988, 0.295965, 0.434516, 0.736167, 1.49556, 3.29403", \
            "0.229107, 0.246744, 0.285977, 0.368357, 0.528738, 0.8355, 1.53933, 3.29429" \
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
            "0.0221201, 0.0246431, 0.0300889, 0.0417841, 0.0672564, 0.123715, 0.250455, 0.536149", \
            "0.0249942, 0.0275153, 0.0329704, 0.0446824, 0.0701728, 0.12664, 0.253384, 0.539065", \
            "0.030111, 0.0325883, 0.0380179, 0.0497442, 0.0752658, 0.131753, 0.258504, 0.544207", \
            "0.0389827, 0.0416597, 0.0470244, 0.0586405, 0.0841754, 0.140684, 0.267433, 0.553131", \
            "0.0504815, 0.0540359, 0.0611524, 0.0744022, 0.0998461, 0.156341, 0.283079, 0.568731", \
            "0.0646539, 0.0693813, 0.0788875, 0.0966295, 0.1273, 0.183834, 0.310476, 0.596073", \
            "0.0818544, 0.0881018, 0.100726, 0.124447, 0.165562, 0.232239, 0.358522, 0.643891", \
            "0.102317, 0.110542, 0.127236, 0.158736, 0.213675, 0.302921, 0.443034, 0.727696", \
            "0.125606, 0.13643, 0.158469, 0.200187, 0.273196, 0.392393, 0.578072, 0.874948", \
            "0.150134, 0.164356, 0.193388, 0.248521, 0.345359, 0.5038, 0.751704, 1.12802" \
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
            "0.0176614, 0.0205473, 0.0269833, 0.041407, 0.0739421, 0.147483, 0.31372, 0.689207", \
            "0.0174454, 0.020393, 0.0269027, 0.0413782, 0.0739522, 0.147484, 0.313764, 0.689234", \
            "0.0176328, 0.020381, 0.0267051, 0.0413073, 0.0739302, 0.147484, 0.313711, 0.689186", \
            "0.0208748, 0.0231313, 0.0285671, 0.0417811, 0.0739063, 0.147517, 0.313778, 0.689159", \
            "0.0284206, 0.0309803, 0.0360947, 0.0469734, 0.0755097, 0.147478, 0.313779, 0.689158", \
            "0.039422, 0.0427666, 0.049407, 0.0617267, 0.0856767, 0.149844, 0.313711, 0.68912", \
            "0.0555745, 0.059978, 0.0686753, 0.0847186, 0.112462, 0.166441, 0.315561, 0.689184", \
            "0.0795301, 0.0853961, 0.0969242, 0.11794, 0.153989, 0.21313, 0.338896, 0.689364", \
            "0.115539, 0.123482, 0.138881, 0.166676, 0.213671, 0.290266, 0.413185, 0.715869", \
            "0.170396, 0.181216, 0.202257, 0.239408, 0.301203, 0.400667, 0.558519, 0.825255" \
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
            "0.0878683, 0.0979264, 0.120204, 0.169531, 0.279643, 0.526855, 1.08453, 2.3437", \
            "0.0897348, 0.0998244, 0.1222, 0.171731, 0.282091, 0.529485, 1.08733, 2.34649", \
            "0.0933959, 0.103447, 0.125814, 0.175454, 0.286085, 0.533751, 1.09179, 2.35115", \
            "0.0996277, 0.109594, 0.131838, 0.181412, 0.292198, 0.540191, 1.0985, 2.35798", \
            "0.109432, 0.119345, 0.141453, 0.190839, 0.301553, 0.549767, 1.10839, 2.36809", \
            "0.122574, 0.133463, 0.15627, 0.205546, 0.316003, 0.564209, 1.12311, 2.38314", \
            "0.135034, 0.147603, 0.173981, 0.228036, 0.339091, 0.587083, 1.14606, 2.40643", \
            "0.144708, 0.160057, 0.191548, 0.253997, 0.376399, 0.6257, 1.18456, 2.44502", \
            "0.153154, 0.17194, 0.210098, 0.284088, 0.424563, 0.69352, 1.25221, 2.51224", \
            "0.170228, 0.19247, 0.237702, 0.324865, 0.487581, 0.791324, 1.37454, 2.63214" \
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
            "0.0717693, 0.0853113, 0.116031, 0.185428, 0.34202, 0.695148, 1.4923, 3.29365", \
            "0.0718136, 0.0853493, 0.11606, 0.185425, 0.34206, 0.694846, 1.49241, 3.29348", \
            "0.0718655, 0.0853876, 0.116079, 0.185431, 0.342056, 0.69503, 1.49238, 3.29396", \
            "0.0720385, 0.085512, 0.116098, 0.185427, 0.34197, 0.695178, 1.49283, 3.29407", \
            "0.0734883, 0.0865097, 0.116542, 0.185427, 0.341984, 0.695092, 1.49243, 3.29411", \
            "0.081459, 0.0933698, 0.121339, 0.18722, 0.342076, 0.694952, 1.49228, 3.29412", \
            "0.0987063, 0.110489, 0.137025, 0.197972, 0.345915, 0.6952, 1.4927, 3.29391", \
            "0.12647, 0.138472, 0.165712, 0.226978, 0.364872, 0.69989, 1.49287, 3.29283", \
            "0.168156, 0.180818, 0.209762, 0.274051, 0.414043, 0.729262, 1.49613, 3.29319", \
            "0.226566, 0.239951, 0.271041, 0.341229, 0.491861, 0.808893, 1.53539, 3.29335" \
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
            "0.0215638, 0.0244696, 0.0306839, 0.0436822, 0.0708473, 0.128894, 0.256767, 0.543181", \
            "0.0245829, 0.0274286, 0.0335637, 0.0464921, 0.0736172, 0.131649, 0.259525, 0.545936", \
            "0.0301301, 0.0328206, 0.0387646, 0.0515378, 0.0785911, 0.136603, 0.264476, 0.550892", \
            "0.040009, 0.0427311, 0.0482653, 0.060593, 0.0874458, 0.145425, 0.273267, 0.559664", \
            "0.0533914, 0.0568911, 0.0639107, 0.07702, 0.1032, 0.161012, 0.288826, 0.575181", \
            "0.0704798, 0.0750094, 0.0841556, 0.101334, 0.131299, 0.188503, 0.316189, 0.602454", \
            "0.0918268, 0.0976777, 0.109609, 0.132224, 0.17191, 0.237149, 0.364225, 0.65026", \
            "0.117999, 0.125576, 0.1411, 0.170769, 0.223381, 0.310223, 0.448767, 0.734101", \
            "0.149476, 0.159256, 0.179377, 0.218193, 0.287596, 0.403084, 0.585576, 0.881346", \
            "0.186304, 0.198902, 0.224914, 0.275465, 0.366576, 0.5194, 0.762488, 1.13527" \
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
            "0.0212689, 0.0246897, 0.0320049, 0.047474, 0.0806985, 0.154228, 0.320198, 0.695563", \
            "0.0207043, 0.0242144, 0.0316435, 0.0472304, 0.0805599, 0.154201, 0.320215, 0.695653", \
            "0.0210677, 0.0241707, 0.0311549, 0.0468283, 0.0803918, 0.154134, 0.320204, 0.695538", \
            "0.0244002, 0.026895, 0.0328386, 0.0469073, 0.080072, 0.154094, 0.320232, 0.695507", \
            "0.0328251, 0.0352577, 0.0400758, 0.0515392, 0.0810831, 0.153939, 0.320228, 0.695562", \
            "0.0449709, 0.0481204, 0.0543685, 0.0660686, 0.0902975, 0.155644, 0.320198, 0.695613", \
            "0.0624655, 0.0666004, 0.0747729, 0.0899421, 0.116589, 0.171241, 0.321597, 0.695639", \
            "0.0880869, 0.0935569, 0.104324, 0.124245, 0.158926, 0.216707, 0.343896, 0.695679", \
            "0.126337, 0.133601, 0.147934, 0.17418, 0.219557, 0.294573, 0.41636, 0.721437", \
            "0.18433, 0.194172, 0.213436, 0.248416, 0.307885, 0.405643, 0.561956, 0.828941" \
          );
        }
      }
    }
  }
}
