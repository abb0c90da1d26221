/* Written by Crell from its own ngspice runs; header from the kit's Liberty. */
library ("crell_xor2__tt_025C_1v80") {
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
  cell ("crell_xor2") {
    area : 6.3802;
    cell_leakage_power : 3.13897;
    leakage_power () {
      value : 2.73189;
      when : "!A&!B";
    }
    leakage_power () {
      value : 1.11073;
      when : "!A&B";
    }
    leakage_power () {
      value : 1.11073;
      when : "A&!B";
    }
    leakage_power () {
      value : 7.60254;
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
      capacitance : 0.00356391;
      rise_capacitance : 0.00356574;
      fall_capacitance : 0.00356208;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : input;
      capacitance : 0.00352177;
      rise_capacitance : 0.00354546;
      fall_capacitance : 0.00349808;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("X") {
      direction : output;
      function : "!((!A&!B)|(A&B))";
      max_capacitance : 0.0927678;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B";
        sdf_cond : "B==1'b0";
        cell_rise ("crell_delay_template") {
          index_1 ( \
            "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.001129, 0.002551, 0.005762, 0.01302, 0.0294, 0.06641, 0.15" \
          );
          values ( \
            "0.0932545, 0.0993563, 0.113029, 0.143892, 0.215057, 0.376415, 0.741609, 1.56657", \
            "0.0958771, 0.102013, 0.11574, 0.146664, 0.217378, 0.378671, 0.743803, 1.56868", \
            "0.100358, 0.106559, 0.120417, 0.151512, 0.222084, 0.383204, 0.748273, 1.57313", \
            "0.107931, 0.114256, 0.128348, 0.159782, 0.230651, 0.391537, 0.756602, 1.58139", \
            "0.119542, 0.125982, 0.140294, 0.172099, 0.24337, 0.404206, 0.769199, 1.59403", \
            "0.134499, 0.14115, 0.155711, 0.187876, 0.259599, 0.420781, 0.785607, 1.61033", \
            "0.153618, 0.160347, 0.175204, 0.207956, 0.280179, 0.441795, 0.806589, 1.63131", \
            "0.178714, 0.185564, 0.200546, 0.233427, 0.306419, 0.468737, 0.833726, 1.65845", \
            "0.211426, 0.218627, 0.234041, 0.267197, 0.340323, 0.503459, 0.869089, 1.69382", \
            "0.252557, 0.260656, 0.27746, 0.311827, 0.385495, 0.54908, 0.915911, 1.74064" \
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
            "0.0575824, 0.0664672, 0.0867041, 0.132607, 0.236845, 0.471902, 1.00262, 2.20073", \
            "0.0575551, 0.0664618, 0.0867244, 0.132591, 0.23681, 0.471952, 1.00245, 2.20072", \
            "0.0575423, 0.0664278, 0.0867068, 0.132618, 0.236841, 0.471861, 1.0025, 2.20079", \
            "0.0575309, 0.0664003, 0.0866417, 0.132642, 0.236846, 0.471944, 1.00259, 2.2008", \
            "0.0576799, 0.0665317, 0.0867379, 0.132654, 0.236846, 0.471909, 1.00248, 2.20073", \
            "0.0556736, 0.0647392, 0.0854086, 0.1323, 0.236868, 0.471937, 1.00241, 2.20096", \
            "0.0526308, 0.0616124, 0.0822309, 0.129273, 0.234502, 0.471911, 1.0024, 2.20076", \
            "0.0520268, 0.0606651, 0.0805544, 0.126418, 0.231909, 0.468379, 1.00221, 2.20067", \
            "0.0548504, 0.0629703, 0.0818981, 0.126308, 0.22977, 0.46622, 0.998413, 2.2009", \
            "0.0630518, 0.0704959, 0.0879753, 0.130006, 0.230831, 0.464892, 0.996787, 2.19721" \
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
            "0.0798955, 0.0837885, 0.0923951, 0.111342, 0.153414, 0.24756, 0.459543, 0.937654", \
            "0.082506, 0.0863997, 0.0949991, 0.113939, 0.156002, 0.250125, 0.462084, 0.940161", \
            "0.0873101, 0.0912052, 0.0998121, 0.118746, 0.160778, 0.254865, 0.466788, 0.944881", \
            "0.0958869, 0.0998061, 0.108432, 0.12738, 0.169394, 0.263427, 0.475302, 0.953357", \
            "0.109482, 0.113452, 0.122158, 0.141181, 0.183211, 0.27719, 0.488991, 0.966969", \
            "0.127143, 0.131241, 0.140269, 0.159553, 0.201668, 0.295611, 0.507328, 0.985255", \
            "0.147833, 0.152177, 0.161513, 0.181323, 0.223785, 0.317741, 0.529333, 1.00717", \
            "0.171346, 0.175925, 0.18567, 0.206039, 0.249145, 0.343424, 0.554594, 1.03225", \
            "0.197894, 0.20277, 0.213058, 0.234212, 0.278046, 0.37271, 0.584088, 1.06099", \
            "0.227225, 0.232625, 0.243846, 0.266382, 0.311713, 0.407254, 0.619085, 1.09591" \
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
            "0.043407, 0.0483602, 0.0593699, 0.0838954, 0.139213, 0.26421, 0.546467, 1.18299", \
            "0.0433967, 0.0483499, 0.0593608, 0.0838968, 0.139212, 0.264201, 0.546468, 1.183", \
            "0.0433861, 0.0483377, 0.0593556, 0.0838926, 0.139212, 0.264206, 0.546466, 1.18328", \
            "0.0434041, 0.0483595, 0.0593634, 0.0838969, 0.139211, 0.264217, 0.546467, 1.18307", \
            "0.0437293, 0.0486298, 0.0595674, 0.0840025, 0.139203, 0.264202, 0.546446, 1.1831", \
            "0.0433778, 0.0483822, 0.0593754, 0.0838491, 0.139401, 0.264226, 0.546452, 1.18313", \
            "0.0426448, 0.0475943, 0.0585, 0.0828199, 0.13825, 0.263366, 0.546457, 1.18325", \
            "0.0448774, 0.0497727, 0.0604823, 0.0840916, 0.137795, 0.262207, 0.544977, 1.18316", \
            "0.0492465, 0.0540606, 0.0645038, 0.0874449, 0.13986, 0.262093, 0.543745, 1.18173", \
            "0.0568943, 0.0617375, 0.0720333, 0.0942077, 0.144755, 0.264452, 0.543788, 1.18046" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        sdf_cond : "B==1'b1";
        cell_rise ("crell_delay_template") {
          index_1 ( \
            "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.001129, 0.002551, 0.005762, 0.01302, 0.0294, 0.06641, 0.15" \
          );
          values ( \
            "0.0259186, 0.0317979, 0.048246, 0.0823286, 0.15513, 0.31766, 0.683378, 1.50836", \
            "0.0278392, 0.0335442, 0.0499352, 0.0843313, 0.157365, 0.320065, 0.68589, 1.51088", \
            "0.0318736, 0.0372421, 0.0532443, 0.0879129, 0.161181, 0.32411, 0.690106, 1.51514", \
            "0.0391481, 0.0448271, 0.0597048, 0.094434, 0.167783, 0.330952, 0.697095, 1.52228", \
            "0.0475268, 0.0550036, 0.0727144, 0.106709, 0.17972, 0.342954, 0.709289, 1.53462", \
            "0.05654, 0.0664157, 0.0895126, 0.129551, 0.20133, 0.364089, 0.730358, 1.55585", \
            "0.0656988, 0.0783827, 0.108034, 0.160161, 0.240614, 0.401756, 0.767251, 1.59248", \
            "0.0747783, 0.0906222, 0.12736, 0.194376, 0.298186, 0.469677, 0.832756, 1.65672", \
            "0.0828309, 0.102634, 0.14735, 0.230757, 0.363086, 0.581091, 0.950482, 1.77067", \
            "0.0872829, 0.112297, 0.167022, 0.269065, 0.432493, 0.712516, 1.15896, 1.97428" \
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
            "0.042889, 0.0537525, 0.0768008, 0.126493, 0.234775, 0.471827, 1.0022, 2.20063", \
            "0.0424042, 0.0533737, 0.0765079, 0.126422, 0.234725, 0.471765, 1.00225, 2.2006", \
            "0.0424975, 0.0530121, 0.0759095, 0.126156, 0.234628, 0.471828, 1.00242, 2.20044", \
            "0.0464228, 0.0560859, 0.0770451, 0.125374, 0.234332, 0.471952, 1.00261, 2.20054", \
            "0.057005, 0.0656623, 0.0845163, 0.12852, 0.233524, 0.472, 1.00238, 2.20065", \
            "0.0708266, 0.0831539, 0.102882, 0.142201, 0.236954, 0.47194, 1.00226, 2.20068", \
            "0.0897396, 0.105108, 0.130515, 0.174308, 0.25822, 0.476528, 1.0024, 2.20079", \
            "0.117969, 0.136711, 0.16783, 0.222176, 0.310707, 0.511749, 1.00271, 2.20057", \
            "0.162004, 0.183176, 0.219829, 0.286696, 0.398236, 0.603996, 1.03756, 2.20081", \
            "0.233135, 0.255907, 0.296716, 0.375457, 0.516419, 0.772578, 1.16747, 2.22204" \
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
            "0.024147, 0.0278101, 0.0360461, 0.0546346, 0.0963939, 0.190195, 0.401844, 0.879724", \
            "0.0265343, 0.0302444, 0.0385755, 0.0573019, 0.0991742, 0.193063, 0.40478, 0.882679", \
            "0.0309437, 0.03466, 0.0430462, 0.0619044, 0.103939, 0.197939, 0.409698, 0.887675", \
            "0.0385384, 0.0426659, 0.0510514, 0.0699585, 0.112144, 0.206281, 0.418133, 0.896112", \
            "0.0479814, 0.0534583, 0.064248, 0.0842923, 0.12651, 0.220776, 0.432753, 0.910818", \
            "0.059355, 0.0665541, 0.0807364, 0.107002, 0.151928, 0.246151, 0.458174, 0.936287", \
            "0.0732091, 0.0825181, 0.100926, 0.135317, 0.193503, 0.290902, 0.502726, 0.980819", \
            "0.0902805, 0.102294, 0.12604, 0.170394, 0.246598, 0.368146, 0.581134, 1.05874", \
            "0.111056, 0.12665, 0.157416, 0.214438, 0.313149, 0.471918, 0.719841, 1.19578", \
            "0.136061, 0.156285, 0.196226, 0.269748, 0.397171, 0.602655, 0.9263, 1.4374" \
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
            "0.0193601, 0.0242, 0.035241, 0.0601119, 0.115737, 0.24041, 0.522175, 1.15841", \
            "0.0193267, 0.024188, 0.0352341, 0.0601131, 0.115736, 0.24044, 0.522195, 1.15818", \
            "0.0195877, 0.0241814, 0.0351852, 0.060105, 0.115728, 0.240485, 0.522177, 1.15822", \
            "0.0229949, 0.0268557, 0.0364447, 0.0600738, 0.11572, 0.24049, 0.522088, 1.15813", \
            "0.0301675, 0.0345901, 0.0432951, 0.0636923, 0.115827, 0.240444, 0.522208, 1.15851", \
            "0.0406488, 0.045979, 0.0568458, 0.0769627, 0.122117, 0.240471, 0.522183, 1.1582", \
            "0.056312, 0.0629123, 0.0764523, 0.101355, 0.144837, 0.248253, 0.52219, 1.15851", \
            "0.0802951, 0.0885562, 0.105549, 0.136637, 0.189939, 0.283208, 0.528686, 1.15847", \
            "0.117719, 0.128342, 0.149944, 0.188909, 0.25501, 0.364105, 0.577479, 1.16114", \
            "0.177339, 0.1911, 0.218894, 0.268517, 0.350549, 0.485723, 0.712308, 1.21908" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A";
        sdf_cond : "A==1'b0";
        cell_rise ("crell_delay_template") {
          index_1 ( \
            "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.001129, 0.002551, 0.005762, 0.01302, 0.0294, 0.06641, 0.15" \
          );
          values ( \
            "0.0961158, 0.102653, 0.117174, 0.149396, 0.221464, 0.3834, 0.748763, 1.57356", \
            "0.0987458, 0.105294, 0.119834, 0.15208, 0.22415, 0.386078, 0.751437, 1.57631", \
            "0.103434, 0.109997, 0.12457, 0.156871, 0.228981, 0.390912, 0.756263, 1.58112", \
            "0.111609, 0.118194, 0.132817, 0.165208, 0.237413, 0.399396, 0.764738, 1.58951", \
            "0.123989, 0.130579, 0.145242, 0.177716, 0.250038, 0.412103, 0.777477, 1.60234", \
            "0.140002, 0.146627, 0.161329, 0.193857, 0.266286, 0.428474, 0.793888, 1.61867", \
            "0.160883, 0.167485, 0.182139, 0.214598, 0.287064, 0.449351, 0.814885, 1.6398", \
            "0.187728, 0.194396, 0.209127, 0.24166, 0.314083, 0.476318, 0.841922, 1.66684", \
            "0.222104, 0.228967, 0.243965, 0.276714, 0.349314, 0.511633, 0.877119, 1.70217", \
            "0.265487, 0.272935, 0.288828, 0.322399, 0.395521, 0.55836, 0.924103, 1.74891" \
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
            "0.0579124, 0.0668441, 0.087108, 0.133057, 0.237135, 0.47193, 1.00197, 2.20051", \
            "0.0579352, 0.0668161, 0.0871107, 0.133058, 0.237135, 0.472068, 1.0024, 2.20072", \
            "0.0579371, 0.0668466, 0.0871139, 0.133062, 0.237136, 0.47189, 1.0022, 2.20072", \
            "0.0579204, 0.0668631, 0.0870795, 0.133056, 0.237135, 0.472057, 1.00241, 2.20067", \
            "0.057986, 0.0668829, 0.0871252, 0.133061, 0.237107, 0.471926, 1.0022, 2.20061", \
            "0.0580971, 0.0669818, 0.0871885, 0.133121, 0.237139, 0.472066, 1.00239, 2.20082", \
            "0.0583641, 0.0671135, 0.0870481, 0.132956, 0.237024, 0.471968, 1.00245, 2.20083", \
            "0.0596724, 0.0682445, 0.0879594, 0.133206, 0.236749, 0.471844, 1.00249, 2.20085", \
            "0.062945, 0.0711937, 0.0902739, 0.134625, 0.237464, 0.471598, 1.00196, 2.20037", \
            "0.0704473, 0.078191, 0.0962654, 0.138894, 0.239756, 0.472724, 1.0025, 2.20053" \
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
            "0.0888969, 0.0928446, 0.101562, 0.120691, 0.162981, 0.257301, 0.46939, 0.947584", \
            "0.0914716, 0.0954253, 0.104145, 0.123268, 0.165547, 0.259848, 0.471931, 0.950107", \
            "0.0962243, 0.100187, 0.108903, 0.128028, 0.170289, 0.264567, 0.476624, 0.954785", \
            "0.104771, 0.108751, 0.117492, 0.136634, 0.178876, 0.273112, 0.48513, 0.963278", \
            "0.118355, 0.122375, 0.131189, 0.1504, 0.192662, 0.286867, 0.498831, 0.976937", \
            "0.135689, 0.139876, 0.148893, 0.168298, 0.210699, 0.304926, 0.51687, 0.994942", \
            "0.156132, 0.160466, 0.169811, 0.18971, 0.232282, 0.326646, 0.538582, 1.01663", \
            "0.179471, 0.18399, 0.193676, 0.214103, 0.257464, 0.352025, 0.563633, 1.04167", \
            "0.206039, 0.21078, 0.220891, 0.241968, 0.286059, 0.38118, 0.592936, 1.07033", \
            "0.23573, 0.240837, 0.251583, 0.273624, 0.318855, 0.414836, 0.627243, 1.10452" \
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
            "0.0433044, 0.0482897, 0.0593694, 0.083973, 0.139253, 0.264219, 0.546475, 1.18325", \
            "0.0432968, 0.0482887, 0.059367, 0.0839735, 0.139278, 0.264212, 0.546477, 1.18308", \
            "0.0432997, 0.0482836, 0.0593632, 0.0839702, 0.139275, 0.264218, 0.546453, 1.18311", \
            "0.0433139, 0.048294, 0.0593681, 0.0839678, 0.139287, 0.264226, 0.546467, 1.18329", \
            "0.0434558, 0.0484298, 0.0594706, 0.0840374, 0.139264, 0.264229, 0.546479, 1.1833", \
            "0.0429453, 0.0479628, 0.0590811, 0.0838641, 0.139452, 0.264253, 0.546469, 1.18326", \
            "0.0414056, 0.046412, 0.057511, 0.0822367, 0.137898, 0.263375, 0.546462, 1.1832", \
            "0.0423164, 0.047262, 0.0581813, 0.0823394, 0.136791, 0.261636, 0.544816, 1.18334", \
            "0.0449417, 0.049746, 0.0604068, 0.0840624, 0.137711, 0.260922, 0.543056, 1.18149", \
            "0.0500134, 0.0547009, 0.0650126, 0.0878817, 0.140193, 0.261849, 0.542378, 1.17964" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A";
        sdf_cond : "A==1'b1";
        cell_rise ("crell_delay_template") {
          index_1 ( \
            "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.001129, 0.002551, 0.005762, 0.01302, 0.0294, 0.06641, 0.15" \
          );
          values ( \
            "0.0387631, 0.0448237, 0.0587865, 0.0910003, 0.163312, 0.32546, 0.690994, 1.5159", \
            "0.0406676, 0.0467413, 0.0607523, 0.093068, 0.165488, 0.327713, 0.693282, 1.51825", \
            "0.0444721, 0.050502, 0.0645048, 0.0968986, 0.169451, 0.331783, 0.697414, 1.52243", \
            "0.0518829, 0.0577299, 0.0715679, 0.103872, 0.176492, 0.338938, 0.704688, 1.52966", \
            "0.0645861, 0.0710614, 0.0847006, 0.11654, 0.188981, 0.351407, 0.717185, 1.54227", \
            "0.0796476, 0.0880104, 0.105473, 0.139442, 0.211076, 0.373082, 0.738684, 1.56368", \
            "0.0962846, 0.106974, 0.129472, 0.173314, 0.250571, 0.411261, 0.776049, 1.60073", \
            "0.114019, 0.127336, 0.155653, 0.211854, 0.311173, 0.479618, 0.842094, 1.66539", \
            "0.133005, 0.149217, 0.183815, 0.253754, 0.380838, 0.593184, 0.960342, 1.77989", \
            "0.152925, 0.172657, 0.214596, 0.299377, 0.457123, 0.729576, 1.17003, 1.9841" \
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
            "0.0487912, 0.0588227, 0.0811833, 0.130288, 0.236574, 0.471828, 1.00256, 2.20071", \
            "0.0484929, 0.0585664, 0.08098, 0.130224, 0.236585, 0.471667, 1.00246, 2.20075", \
            "0.0479522, 0.0580957, 0.0806299, 0.130039, 0.236519, 0.471923, 1.00235, 2.20065", \
            "0.0495495, 0.0589359, 0.0804077, 0.129594, 0.236491, 0.471904, 1.00265, 2.20076", \
            "0.0573178, 0.0658323, 0.0853362, 0.130828, 0.236321, 0.471919, 1.00239, 2.20097", \
            "0.0721448, 0.0822081, 0.100697, 0.141608, 0.238195, 0.471925, 1.00241, 2.20092", \
            "0.0914472, 0.103412, 0.127263, 0.170326, 0.256397, 0.472857, 1.00236, 2.20081", \
            "0.118302, 0.133137, 0.162759, 0.216751, 0.306066, 0.497605, 1.00189, 2.20089", \
            "0.155766, 0.173973, 0.210652, 0.278729, 0.392246, 0.576987, 1.0288, 2.20094", \
            "0.211248, 0.233159, 0.277607, 0.361576, 0.506845, 0.734995, 1.14654, 2.21763" \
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
            "0.0315897, 0.0353857, 0.0437814, 0.0623954, 0.104081, 0.197841, 0.409456, 0.887326", \
            "0.0342653, 0.0381283, 0.0466331, 0.0653689, 0.107158, 0.200977, 0.412649, 0.890547", \
            "0.0385187, 0.0424382, 0.0510562, 0.0699532, 0.111889, 0.205819, 0.417537, 0.895434", \
            "0.0454504, 0.0494536, 0.0581572, 0.0772171, 0.119354, 0.213435, 0.425237, 0.903248", \
            "0.0552354, 0.0599895, 0.0697998, 0.0895031, 0.131893, 0.226198, 0.438148, 0.916233", \
            "0.0680928, 0.0741417, 0.0862131, 0.109255, 0.153526, 0.248199, 0.460428, 0.938605", \
            "0.0838094, 0.0918197, 0.107657, 0.136781, 0.188711, 0.286403, 0.499113, 0.977598", \
            "0.102411, 0.113142, 0.134228, 0.172616, 0.238279, 0.350659, 0.566409, 1.0455", \
            "0.123819, 0.138277, 0.166554, 0.217646, 0.303834, 0.443605, 0.682738, 1.16364", \
            "0.148713, 0.167906, 0.205541, 0.27352, 0.387592, 0.569201, 0.85952, 1.36884" \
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
            "0.0204795, 0.0252591, 0.0360846, 0.0605305, 0.11579, 0.240404, 0.522026, 1.15851", \
            "0.0204814, 0.0252613, 0.0360859, 0.0605303, 0.115787, 0.240432, 0.522199, 1.15851", \
            "0.0205537, 0.0252977, 0.0360866, 0.060531, 0.115784, 0.240485, 0.522058, 1.15833", \
            "0.0220765, 0.0264111, 0.0365993, 0.0605422, 0.115784, 0.240483, 0.522206, 1.15852", \
            "0.0270686, 0.0311363, 0.0401249, 0.0622762, 0.115848, 0.240495, 0.522036, 1.15844", \
            "0.0359472, 0.0402261, 0.0495341, 0.0698034, 0.119154, 0.240453, 0.522192, 1.15841", \
            "0.0501887, 0.0551278, 0.0655179, 0.0869438, 0.13251, 0.245049, 0.522067, 1.15827", \
            "0.072567, 0.0784636, 0.0907734, 0.115153, 0.163214, 0.265981, 0.52662, 1.15834", \
            "0.107884, 0.115064, 0.130118, 0.159291, 0.213789, 0.319627, 0.555922, 1.1609", \
            "0.162704, 0.171894, 0.190918, 0.227444, 0.29253, 0.410455, 0.644016, 1.19691" \
          );
        }
      }
    }
  }
}
