/* Written by Crell from its own ngspice runs; header from the kit's Liberty. */
library ("crell_oai21_t1__tt_025C_1v80") {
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
  cell ("crell_oai21_t1") {
    area : 3.6135;
    cell_leakage_power : 0.279819;
    leakage_power () {
      value : 2.27256e-05;
      when : "!A&!B&!C";
    }
    leakage_power () {
      value : 0.000161279;
      when : "!A&!B&C";
    }
    leakage_power () {
      value : 0.000161291;
      when : "!A&B&!C";
    }
    leakage_power () {
      value : 0.000164133;
      when : "!A&B&C";
    }
    leakage_power () {
      value : 0.000410086;
      when : "A&!B&!C";
    }
    leakage_power () {
      value : 0.717261;
      when : "A&!B&C";
    }
    leakage_power () {
      value : 1.0088;
      when : "A&B&!C";
    }
    leakage_power () {
      value : 0.511566;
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
      capacitance : 0.00209946;
      rise_capacitance : 0.00211538;
      fall_capacitance : 0.00208353;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : input;
      capacitance : 0.00214223;
      rise_capacitance : 0.00214183;
      fall_capacitance : 0.00214262;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("C") {
      direction : input;
      capacitance : 0.00211888;
      rise_capacitance : 0.00211862;
      fall_capacitance : 0.00211913;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "!(A&(B|C))";
      max_capacitance : 0.15;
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
            "0.033649, 0.0373965, 0.0456748, 0.0639144, 0.104428, 0.195064, 0.399161, 0.859601", \
            "0.0362405, 0.0400121, 0.0483315, 0.0666294, 0.107196, 0.197869, 0.401987, 0.862437", \
            "0.0410228, 0.0448048, 0.0531506, 0.0714991, 0.112132, 0.20286, 0.407011, 0.867478", \
            "0.0498601, 0.0535856, 0.0618903, 0.080228, 0.120892, 0.211672, 0.415865, 0.876345", \
            "0.0645715, 0.0689306, 0.0777668, 0.0958856, 0.136447, 0.22721, 0.431425, 0.891954", \
            "0.0833541, 0.0891664, 0.100952, 0.123125, 0.164064, 0.254577, 0.458693, 0.919168", \
            "0.106608, 0.11434, 0.130105, 0.15988, 0.211564, 0.302935, 0.506585, 0.966859", \
            "0.135255, 0.145315, 0.166035, 0.205728, 0.275295, 0.387704, 0.590975, 1.05048", \
            "0.171504, 0.184216, 0.210648, 0.262205, 0.354732, 0.506171, 0.740046, 1.19748", \
            "0.219226, 0.235024, 0.268014, 0.333064, 0.452668, 0.654489, 0.969072, 1.45673" \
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
            "0.0412597, 0.0467281, 0.058997, 0.0861961, 0.146363, 0.280683, 0.583414, 1.26657", \
            "0.0413001, 0.0467712, 0.0590396, 0.0862318, 0.146387, 0.280695, 0.58342, 1.26657", \
            "0.0412441, 0.0467806, 0.0590989, 0.0862902, 0.146428, 0.280717, 0.58343, 1.26658", \
            "0.043433, 0.0483587, 0.0597728, 0.0863659, 0.146492, 0.280754, 0.583449, 1.26658", \
            "0.051797, 0.0559481, 0.0657758, 0.0893265, 0.146599, 0.280809, 0.583477, 1.2666", \
            "0.0707558, 0.0747291, 0.0827587, 0.102369, 0.152546, 0.280896, 0.583522, 1.26662", \
            "0.0979739, 0.103084, 0.113613, 0.133964, 0.175938, 0.288962, 0.58359, 1.26665", \
            "0.135379, 0.142277, 0.156454, 0.183386, 0.230754, 0.326314, 0.590783, 1.26671", \
            "0.18624, 0.195434, 0.214555, 0.251374, 0.315471, 0.419658, 0.6442, 1.26927", \
            "0.257633, 0.269347, 0.294153, 0.343296, 0.431405, 0.572725, 0.794401, 1.33495" \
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
            "0.0400451, 0.0439022, 0.0522913, 0.0704477, 0.110218, 0.198577, 0.397066, 0.844555", \
            "0.0427023, 0.0465758, 0.0549993, 0.0732093, 0.113036, 0.201437, 0.39995, 0.847449", \
            "0.0470641, 0.0509488, 0.0594048, 0.0776745, 0.117577, 0.206041, 0.404591, 0.85211", \
            "0.0541056, 0.0579638, 0.0664198, 0.084747, 0.124746, 0.213301, 0.411912, 0.859464", \
            "0.0652645, 0.0694224, 0.078228, 0.0965526, 0.136671, 0.225371, 0.424088, 0.8717", \
            "0.0802931, 0.0852371, 0.0955012, 0.116091, 0.157175, 0.246128, 0.445047, 0.892779", \
            "0.0985342, 0.104917, 0.117998, 0.143281, 0.190621, 0.282051, 0.481402, 0.929395", \
            "0.118306, 0.126768, 0.14409, 0.177262, 0.236709, 0.341728, 0.544478, 0.993093", \
            "0.137223, 0.148464, 0.171494, 0.215588, 0.293978, 0.425438, 0.652339, 1.10374", \
            "0.151408, 0.166253, 0.19671, 0.255089, 0.358914, 0.531503, 0.810215, 1.29521" \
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
            "0.0286839, 0.0332228, 0.0434266, 0.0663807, 0.118258, 0.235457, 0.500333, 1.09847", \
            "0.0286765, 0.033219, 0.0434264, 0.0663825, 0.118259, 0.235457, 0.500334, 1.09847", \
            "0.0286195, 0.0331817, 0.0434124, 0.0663872, 0.118263, 0.235459, 0.500335, 1.09847", \
            "0.0289161, 0.0333432, 0.0433807, 0.0663555, 0.118271, 0.235464, 0.500336, 1.09847", \
            "0.0322203, 0.0361694, 0.0454803, 0.0672725, 0.118256, 0.235464, 0.500336, 1.09847", \
            "0.0402366, 0.0443901, 0.053499, 0.0733041, 0.120991, 0.235479, 0.500337, 1.09847", \
            "0.0541192, 0.0588011, 0.0687782, 0.089514, 0.133508, 0.240208, 0.500335, 1.09847", \
            "0.075956, 0.0816846, 0.0935915, 0.11727, 0.163833, 0.261634, 0.505929, 1.09847", \
            "0.110206, 0.117266, 0.131905, 0.160548, 0.214184, 0.316317, 0.537947, 1.10253", \
            "0.164546, 0.173309, 0.191449, 0.226728, 0.29155, 0.408132, 0.631032, 1.14449" \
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
            "0.0416407, 0.0495292, 0.0668252, 0.104752, 0.18904, 0.378065, 0.80441, 1.76696", \
            "0.0430062, 0.0509249, 0.0683641, 0.106579, 0.191172, 0.380415, 0.806883, 1.76949", \
            "0.0463149, 0.0541399, 0.0715536, 0.109947, 0.194882, 0.384424, 0.811082, 1.77379", \
            "0.0534755, 0.0610277, 0.0781574, 0.116439, 0.201586, 0.391477, 0.818399, 1.78125", \
            "0.0664742, 0.0747192, 0.0912607, 0.128976, 0.213922, 0.404027, 0.831255, 1.79434", \
            "0.0826625, 0.0933143, 0.114176, 0.152696, 0.236719, 0.426511, 0.853887, 1.81716", \
            "0.102538, 0.116245, 0.143242, 0.192372, 0.278706, 0.467103, 0.893976, 1.85726", \
            "0.127811, 0.144884, 0.179102, 0.242463, 0.35083, 0.54065, 0.96546, 1.92791", \
            "0.162098, 0.182806, 0.224756, 0.304422, 0.444134, 0.672149, 1.09359, 2.05299", \
            "0.21055, 0.235632, 0.286407, 0.383676, 0.559537, 0.854135, 1.32395, 2.27572" \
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
            "0.0474967, 0.057927, 0.0814126, 0.134283, 0.253618, 0.522798, 1.13091, 2.50432", \
            "0.0474151, 0.0578844, 0.0814021, 0.134283, 0.253618, 0.522798, 1.13091, 2.50432", \
            "0.0471388, 0.0577336, 0.0813648, 0.134284, 0.25362, 0.522799, 1.13091, 2.50432", \
            "0.0484096, 0.0580369, 0.0810609, 0.134269, 0.253623, 0.522801, 1.13091, 2.50432", \
            "0.0561735, 0.0643523, 0.0843825, 0.134175, 0.253623, 0.5228, 1.13091, 2.50432", \
            "0.0714859, 0.0812096, 0.0980989, 0.14151, 0.253629, 0.522801, 1.13091, 2.50432", \
            "0.0903325, 0.101988, 0.124978, 0.166337, 0.264926, 0.522779, 1.13091, 2.50432", \
            "0.117125, 0.131661, 0.160457, 0.212994, 0.305854, 0.535596, 1.13091, 2.50432", \
            "0.155615, 0.173198, 0.209001, 0.275843, 0.39011, 0.597797, 1.13997, 2.50432", \
            "0.2148, 0.235195, 0.277651, 0.360516, 0.507043, 0.746157, 1.22491, 2.50558" \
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
            "0.0234882, 0.0270536, 0.0349329, 0.0523851, 0.0914144, 0.179156, 0.3772, 0.824392", \
            "0.025838, 0.0294522, 0.0374203, 0.0549789, 0.0941021, 0.181904, 0.37998, 0.827187", \
            "0.0300867, 0.0337108, 0.0417469, 0.0594254, 0.0986697, 0.186558, 0.384683, 0.831914", \
            "0.0371847, 0.0413129, 0.0494477, 0.0671927, 0.106563, 0.194563, 0.392756, 0.840023", \
            "0.0454713, 0.0509994, 0.0617203, 0.0809938, 0.1204, 0.208502, 0.406778, 0.854092", \
            "0.0544622, 0.0618266, 0.0761392, 0.101758, 0.144851, 0.232914, 0.43123, 0.878583", \
            "0.0636158, 0.0732659, 0.0921379, 0.126138, 0.182875, 0.275916, 0.474042, 0.921344", \
            "0.0716559, 0.084225, 0.108818, 0.153401, 0.228466, 0.347649, 0.54932, 0.996209", \
            "0.0754738, 0.0918535, 0.123874, 0.181904, 0.280266, 0.437691, 0.681419, 1.12761", \
            "0.069061, 0.0903214, 0.131956, 0.207455, 0.335481, 0.54207, 0.863395, 1.35903" \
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
            "0.0195162, 0.0240428, 0.034249, 0.0572501, 0.109188, 0.226362, 0.49109, 1.08899", \
            "0.0194716, 0.0240191, 0.0342445, 0.0572516, 0.109188, 0.226363, 0.49109, 1.08899", \
            "0.0198219, 0.0240818, 0.0341848, 0.0572563, 0.109192, 0.226365, 0.491091, 1.08899", \
            "0.0234421, 0.0270114, 0.0357261, 0.0573255, 0.109201, 0.22637, 0.491094, 1.08899", \
            "0.0307163, 0.0348632, 0.0430297, 0.0614217, 0.109459, 0.22637, 0.491094, 1.08899", \
            "0.0415198, 0.0465859, 0.0566135, 0.0755581, 0.116677, 0.226447, 0.491093, 1.08899", \
            "0.0577745, 0.0641636, 0.0767203, 0.0998057, 0.141014, 0.236377, 0.491093, 1.08899", \
            "0.0823012, 0.0904004, 0.106264, 0.135344, 0.185859, 0.274962, 0.500818, 1.08899", \
            "0.11996, 0.130325, 0.150495, 0.187212, 0.250858, 0.357426, 0.556637, 1.09406", \
            "0.178628, 0.191959, 0.217898, 0.264705, 0.345037, 0.479023, 0.700513, 1.16572" \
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
            "0.0546741, 0.0624199, 0.0795266, 0.117315, 0.201603, 0.390756, 0.817312, 1.7801", \
            "0.0570008, 0.064802, 0.0820478, 0.120067, 0.204586, 0.393907, 0.820558, 1.78339", \
            "0.0611762, 0.0689624, 0.086259, 0.124474, 0.209285, 0.398857, 0.825674, 1.78861", \
            "0.0684142, 0.0761148, 0.0933184, 0.131574, 0.216644, 0.406538, 0.833596, 1.79667", \
            "0.0804629, 0.088337, 0.105432, 0.143525, 0.228675, 0.418886, 0.846258, 1.80956", \
            "0.0959476, 0.105529, 0.125285, 0.164384, 0.249405, 0.439805, 0.867538, 1.8311", \
            "0.116034, 0.127989, 0.151916, 0.197933, 0.28591, 0.47632, 0.904363, 1.86831", \
            "0.141269, 0.156719, 0.187228, 0.243782, 0.346381, 0.540641, 0.968836, 1.93315", \
            "0.175922, 0.195269, 0.233838, 0.305379, 0.430806, 0.651518, 1.08211, 2.04661", \
            "0.226262, 0.250228, 0.298128, 0.387783, 0.545254, 0.812055, 1.2807, 2.24555" \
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
            "0.0476441, 0.058007, 0.0814342, 0.134284, 0.253618, 0.522798, 1.13091, 2.50432", \
            "0.0476551, 0.0580137, 0.0814364, 0.134285, 0.253619, 0.522798, 1.13091, 2.50432", \
            "0.047696, 0.0580367, 0.0814426, 0.134287, 0.25362, 0.522799, 1.13091, 2.50432", \
            "0.048034, 0.0582063, 0.081485, 0.134292, 0.253623, 0.522801, 1.13091, 2.50432", \
            "0.0520034, 0.0612504, 0.0829444, 0.134379, 0.253623, 0.522801, 1.13091, 2.50432", \
            "0.0634575, 0.0716152, 0.0908274, 0.138483, 0.253719, 0.522801, 1.13091, 2.50432", \
            "0.0818799, 0.0908342, 0.110585, 0.153534, 0.260605, 0.522809, 1.13091, 2.50432", \
            "0.110133, 0.120262, 0.142016, 0.187702, 0.285762, 0.531222, 1.13091, 2.50432", \
            "0.149191, 0.161257, 0.187133, 0.239753, 0.344348, 0.569238, 1.13769, 2.50432", \
            "0.204052, 0.218206, 0.249063, 0.312478, 0.434335, 0.667684, 1.18971, 2.50629" \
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
            "0.0318886, 0.035695, 0.0440014, 0.0620564, 0.101739, 0.190042, 0.3885, 0.835974", \
            "0.0341973, 0.0380169, 0.0463446, 0.0644249, 0.104129, 0.192446, 0.390912, 0.838388", \
            "0.0384454, 0.0422777, 0.0506351, 0.0687577, 0.108503, 0.196848, 0.395329, 0.842813", \
            "0.0463697, 0.0500783, 0.0583873, 0.0765387, 0.116336, 0.204722, 0.403228, 0.850723", \
            "0.0588221, 0.0633173, 0.072424, 0.0904512, 0.13024, 0.218653, 0.41718, 0.864689", \
            "0.0735449, 0.0794467, 0.0913927, 0.113939, 0.154841, 0.24316, 0.441654, 0.889151", \
            "0.090126, 0.0978527, 0.113554, 0.14327, 0.195512, 0.28633, 0.484569, 0.931946", \
            "0.107643, 0.117662, 0.138127, 0.177144, 0.24606, 0.359883, 0.560021, 1.00691", \
            "0.124088, 0.13701, 0.163467, 0.214176, 0.304555, 0.454606, 0.692771, 1.13848", \
            "0.13527, 0.151886, 0.185955, 0.251409, 0.368697, 0.56551, 0.878991, 1.37013" \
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
            "0.0288402, 0.0333456, 0.0435003, 0.0664059, 0.11826, 0.235457, 0.500333, 1.09847", \
            "0.0287664, 0.0333002, 0.0434823, 0.0664023, 0.118261, 0.235458, 0.500333, 1.09847", \
            "0.0283535, 0.0330141, 0.0433962, 0.0663991, 0.118263, 0.23546, 0.500334, 1.09847", \
            "0.029923, 0.034071, 0.0436683, 0.0662579, 0.118272, 0.235463, 0.500336, 1.09847", \
            "0.0368681, 0.0405908, 0.0487736, 0.068767, 0.118253, 0.235462, 0.500336, 1.09847", \
            "0.0480443, 0.052759, 0.0622918, 0.0806479, 0.123942, 0.235453, 0.500337, 1.09847", \
            "0.0649864, 0.0709208, 0.0828016, 0.105158, 0.146082, 0.24403, 0.500338, 1.09847", \
            "0.089624, 0.0973704, 0.112705, 0.141069, 0.190888, 0.280524, 0.509118, 1.09847", \
            "0.125723, 0.135909, 0.155972, 0.192729, 0.256121, 0.362262, 0.563124, 1.10311", \
            "0.179576, 0.193135, 0.219625, 0.267605, 0.349475, 0.483946, 0.705305, 1.17327" \
          );
        }
      }
    }
  }
}
