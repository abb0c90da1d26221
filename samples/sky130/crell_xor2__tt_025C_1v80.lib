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
      capacitance : 0.00356273;
      rise_capacitance : 0.00356424;
      fall_capacitance : 0.00356122;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : input;
      capacitance : 0.00352104;
      rise_capacitance : 0.00354546;
      fall_capacitance : 0.00349663;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("X") {
      direction : output;
      function : "!((!A&!B)|(A&B))";
      max_capacitance : 0.0934068;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("crell_delay_template") {
          index_1 ( \
            "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.001129, 0.002551, 0.005762, 0.01302, 0.0294, 0.06641, 0.15" \
          );
          values ( \
            "0.0932545, 0.0993563, 0.113029, 0.143892, 0.214332, 0.374879, 0.739341, 1.56369", \
            "0.0958771, 0.102013, 0.11574, 0.146664, 0.217121, 0.377642, 0.742075, 1.56637", \
            "0.100358, 0.106559, 0.120417, 0.151512, 0.222084, 0.382606, 0.746996, 1.57126", \
            "0.107931, 0.114256, 0.128348, 0.159782, 0.230651, 0.391268, 0.755636, 1.57983", \
            "0.119542, 0.125982, 0.140294, 0.172099, 0.24337, 0.404206, 0.768556, 1.59274", \
            "0.134499, 0.14115, 0.155711, 0.187876, 0.259599, 0.420781, 0.785192, 1.60932", \
            "0.153618, 0.160347, 0.175204, 0.207956, 0.280179, 0.441795, 0.80648, 1.6306", \
            "0.178714, 0.185564, 0.200546, 0.233427, 0.306419, 0.468737, 0.833726, 1.65793", \
            "0.211426, 0.218627, 0.234041, 0.267197, 0.340323, 0.503459, 0.869089, 1.69348", \
            "0.252557, 0.260656, 0.27746, 0.311827, 0.385495, 0.54908, 0.915911, 1.74051" \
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
            "0.0569219, 0.0659629, 0.0863889, 0.132545, 0.236808, 0.471769, 1.00198, 2.20066", \
            "0.0569189, 0.0659289, 0.0863781, 0.132506, 0.236788, 0.471952, 1.00238, 2.20064", \
            "0.0569163, 0.0659348, 0.0863652, 0.132505, 0.236841, 0.471786, 1.00238, 2.20071", \
            "0.0569778, 0.0659711, 0.0864047, 0.132558, 0.236846, 0.471731, 1.00259, 2.2008", \
            "0.0571208, 0.0660958, 0.086421, 0.132561, 0.236801, 0.471807, 1.00232, 2.20065", \
            "0.0556488, 0.0647392, 0.0854086, 0.1323, 0.236843, 0.471935, 1.00195, 2.20072", \
            "0.0524706, 0.0615495, 0.0822026, 0.129273, 0.234502, 0.471848, 1.0024, 2.20076", \
            "0.0516723, 0.0603691, 0.0803594, 0.126406, 0.231909, 0.468255, 1.00221, 2.20061", \
            "0.0543531, 0.0625222, 0.0815405, 0.126175, 0.22977, 0.46622, 0.998413, 2.2009", \
            "0.0623555, 0.0698826, 0.0875371, 0.129786, 0.230758, 0.464649, 0.996694, 2.19712" \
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
            "0.109481, 0.113452, 0.122158, 0.141181, 0.183211, 0.27719, 0.488991, 0.966966", \
            "0.127143, 0.131241, 0.140265, 0.159553, 0.201668, 0.295611, 0.507328, 0.985255", \
            "0.14783, 0.152177, 0.161513, 0.181323, 0.223785, 0.317741, 0.529333, 1.00717", \
            "0.171345, 0.175925, 0.185668, 0.206038, 0.249145, 0.343424, 0.554594, 1.03223", \
            "0.197889, 0.20277, 0.213058, 0.234209, 0.278046, 0.372709, 0.584088, 1.06099", \
            "0.227225, 0.232619, 0.243841, 0.266377, 0.311713, 0.407251, 0.619085, 1.09589" \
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
            "0.0433985, 0.048349, 0.059366, 0.0838889, 0.139175, 0.26421, 0.546466, 1.18299", \
            "0.0433889, 0.0483499, 0.0593515, 0.0838947, 0.139212, 0.264145, 0.546468, 1.18298", \
            "0.043384, 0.0483367, 0.0593499, 0.0838915, 0.139211, 0.264172, 0.5464, 1.18295", \
            "0.0433947, 0.0483595, 0.0593633, 0.0838885, 0.139211, 0.264179, 0.546467, 1.18297", \
            "0.0437267, 0.0486298, 0.0595579, 0.0840025, 0.13919, 0.264181, 0.546408, 1.18303", \
            "0.0433599, 0.0483821, 0.0593666, 0.083838, 0.1394, 0.264217, 0.546452, 1.18313", \
            "0.0426361, 0.0475921, 0.0584881, 0.0828177, 0.138249, 0.26334, 0.546447, 1.18309", \
            "0.0448774, 0.0497721, 0.0604817, 0.0840916, 0.137795, 0.262188, 0.544885, 1.18309", \
            "0.0492369, 0.0540606, 0.0645038, 0.0874449, 0.13986, 0.262013, 0.543745, 1.18158", \
            "0.0568885, 0.0617375, 0.0720333, 0.0941961, 0.144735, 0.264416, 0.543788, 1.18046" \
          );
        }
      }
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
            "0.0256342, 0.0304428, 0.0445085, 0.0789643, 0.151824, 0.3144, 0.680157, 1.50511", \
            "0.0276273, 0.0323596, 0.0462281, 0.080967, 0.154064, 0.31681, 0.682648, 1.50766", \
            "0.0317441, 0.0362947, 0.0496542, 0.0845799, 0.157914, 0.320892, 0.686867, 1.51207", \
            "0.0390388, 0.0440849, 0.0565087, 0.0912864, 0.164706, 0.327916, 0.694103, 1.51938", \
            "0.0473991, 0.0540593, 0.0694364, 0.103778, 0.176863, 0.34014, 0.706468, 1.53191", \
            "0.0563754, 0.0651962, 0.0852171, 0.126683, 0.198674, 0.361464, 0.727738, 1.55318", \
            "0.065457, 0.0767814, 0.102488, 0.156608, 0.238167, 0.399301, 0.764817, 1.59001", \
            "0.0743726, 0.0884609, 0.120484, 0.18992, 0.295152, 0.467386, 0.8305, 1.65442", \
            "0.0820808, 0.0995619, 0.138975, 0.225237, 0.359285, 0.578537, 0.948325, 1.76851", \
            "0.0857969, 0.107675, 0.156597, 0.262221, 0.427857, 0.709355, 1.15682, 1.97235" \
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
            "0.0379092, 0.0496267, 0.0731455, 0.123857, 0.23416, 0.47176, 1.00209, 2.20047", \
            "0.0373035, 0.0492033, 0.0728592, 0.123689, 0.234198, 0.47175, 1.00202, 2.20046", \
            "0.0372578, 0.0488117, 0.0723223, 0.123289, 0.234026, 0.471828, 1.00199, 2.20022", \
            "0.0412587, 0.0520225, 0.0735683, 0.122554, 0.23369, 0.471937, 1.00261, 2.20054", \
            "0.052434, 0.0617912, 0.0812631, 0.12589, 0.232766, 0.471984, 1.00199, 2.20028", \
            "0.0637073, 0.0783004, 0.0997284, 0.139583, 0.236954, 0.471813, 1.00199, 2.20068", \
            "0.0813722, 0.099247, 0.12641, 0.171684, 0.25822, 0.474251, 1.00216, 2.2", \
            "0.108206, 0.129596, 0.162939, 0.218696, 0.310707, 0.503999, 1.00271, 2.20023", \
            "0.150716, 0.174904, 0.214145, 0.282486, 0.398236, 0.590001, 1.03233, 2.20081", \
            "0.220406, 0.246767, 0.290407, 0.370555, 0.516419, 0.753896, 1.15686, 2.21932" \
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
            "0.024147, 0.0278101, 0.0360461, 0.0546346, 0.0963939, 0.190195, 0.401844, 0.879717", \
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
            "0.0193601, 0.0242, 0.035241, 0.0601119, 0.11571, 0.240401, 0.522006, 1.15803", \
            "0.0193267, 0.024188, 0.0352341, 0.0601131, 0.115736, 0.240405, 0.522195, 1.15818", \
            "0.0195825, 0.0241814, 0.0351852, 0.060105, 0.115726, 0.240479, 0.522037, 1.15822", \
            "0.0229694, 0.0268343, 0.0364421, 0.0600737, 0.115701, 0.240415, 0.522042, 1.15806", \
            "0.0301364, 0.0345603, 0.0432687, 0.0636584, 0.115821, 0.240442, 0.522208, 1.15846", \
            "0.0406058, 0.0459343, 0.0568126, 0.0769432, 0.122097, 0.240417, 0.522064, 1.1582", \
            "0.0562575, 0.0628629, 0.0764156, 0.101314, 0.144837, 0.248221, 0.52219, 1.15851", \
            "0.0802324, 0.0885017, 0.105493, 0.136593, 0.189913, 0.283208, 0.528609, 1.15825", \
            "0.11766, 0.128279, 0.149897, 0.188879, 0.254975, 0.364105, 0.577479, 1.1609", \
            "0.177242, 0.191028, 0.218842, 0.268474, 0.350535, 0.485718, 0.712308, 1.21908" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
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
            "0.0578858, 0.0668034, 0.087108, 0.133057, 0.237135, 0.47193, 1.00197, 2.20051", \
            "0.057886, 0.0668077, 0.0871107, 0.133058, 0.237135, 0.471921, 1.00224, 2.20022", \
            "0.057899, 0.0668378, 0.0870749, 0.133062, 0.237136, 0.47189, 1.0022, 2.20071", \
            "0.0579204, 0.0668222, 0.0870647, 0.133045, 0.237122, 0.472057, 1.00196, 2.20048", \
            "0.0579409, 0.0668777, 0.0871252, 0.133061, 0.237107, 0.471926, 1.00205, 2.20061", \
            "0.0580284, 0.0669212, 0.0871803, 0.133053, 0.237139, 0.472066, 1.00196, 2.20048", \
            "0.0582148, 0.067026, 0.0870409, 0.132938, 0.237024, 0.471924, 1.00206, 2.20083", \
            "0.0594285, 0.0680898, 0.087857, 0.133121, 0.236681, 0.471844, 1.00239, 2.20085", \
            "0.0625504, 0.0708635, 0.0901004, 0.134571, 0.237438, 0.471526, 1.00196, 2.20037", \
            "0.0699214, 0.0777208, 0.095906, 0.138641, 0.239692, 0.472685, 1.0025, 2.20045" \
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
            "0.0432416, 0.0482332, 0.0593144, 0.0839406, 0.139237, 0.264178, 0.546459, 1.18325", \
            "0.0432375, 0.0482309, 0.0592993, 0.0839234, 0.139261, 0.264153, 0.546246, 1.18304", \
            "0.0432407, 0.0482267, 0.0593193, 0.0839233, 0.139235, 0.264218, 0.546405, 1.18303", \
            "0.0432537, 0.0482432, 0.0593208, 0.0839302, 0.13927, 0.264226, 0.546458, 1.18329", \
            "0.043367, 0.048352, 0.0594102, 0.0839949, 0.139264, 0.264229, 0.546352, 1.18297", \
            "0.0429338, 0.0479461, 0.0590745, 0.0838641, 0.139442, 0.264236, 0.546465, 1.18326", \
            "0.0412979, 0.0463174, 0.057441, 0.0822251, 0.137898, 0.263375, 0.546449, 1.1832", \
            "0.0420793, 0.0470384, 0.0579966, 0.0822121, 0.136742, 0.261621, 0.54481, 1.1832", \
            "0.0445477, 0.0493874, 0.0600992, 0.0838348, 0.13762, 0.260866, 0.542965, 1.18132", \
            "0.0493925, 0.0541052, 0.0644882, 0.087482, 0.139954, 0.261757, 0.542224, 1.17964" \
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
            "0.0387026, 0.0447246, 0.0587865, 0.0910003, 0.163312, 0.32546, 0.690994, 1.51587", \
            "0.0406113, 0.0466426, 0.0607523, 0.093068, 0.165488, 0.327713, 0.693274, 1.51825", \
            "0.0444215, 0.0504072, 0.0645003, 0.0968986, 0.169451, 0.331783, 0.6974, 1.52243", \
            "0.0518409, 0.0576446, 0.0715408, 0.103872, 0.176492, 0.338938, 0.704687, 1.52964", \
            "0.0645325, 0.0709691, 0.0846709, 0.11654, 0.188981, 0.351407, 0.717185, 1.54227", \
            "0.0795809, 0.0878883, 0.105453, 0.139442, 0.211076, 0.373082, 0.73865, 1.56367", \
            "0.096191, 0.106819, 0.129472, 0.173314, 0.250567, 0.411261, 0.776049, 1.60072", \
            "0.113912, 0.127156, 0.155653, 0.211847, 0.31117, 0.479615, 0.842075, 1.66539", \
            "0.132857, 0.149007, 0.183799, 0.253729, 0.380814, 0.59317, 0.960319, 1.7798", \
            "0.152727, 0.17241, 0.214556, 0.299313, 0.457078, 0.729551, 1.17001, 1.9841" \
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
            "0.0487912, 0.0588227, 0.0811833, 0.130288, 0.236414, 0.471621, 1.00256, 2.20024", \
            "0.0484929, 0.0585664, 0.0809607, 0.130186, 0.236407, 0.471631, 1.00241, 2.20047", \
            "0.0479477, 0.0580938, 0.0806299, 0.129981, 0.2365, 0.471923, 1.00202, 2.20041", \
            "0.0495495, 0.0589228, 0.0803785, 0.129512, 0.236491, 0.471585, 1.00255, 2.20045", \
            "0.0573178, 0.0658323, 0.0853362, 0.130809, 0.236321, 0.471919, 1.00239, 2.20054", \
            "0.0721448, 0.0822081, 0.100697, 0.141592, 0.238195, 0.471925, 1.00201, 2.20092", \
            "0.0914472, 0.103412, 0.127263, 0.170326, 0.256397, 0.472856, 1.00236, 2.20056", \
            "0.118299, 0.133096, 0.162759, 0.216745, 0.306023, 0.497479, 1.00185, 2.20065", \
            "0.155669, 0.173918, 0.210616, 0.278689, 0.39221, 0.576949, 1.02837, 2.20094", \
            "0.211118, 0.233153, 0.277605, 0.361495, 0.50679, 0.734786, 1.14654, 2.21697" \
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
            "0.0204766, 0.0252591, 0.0360843, 0.0605221, 0.11579, 0.240404, 0.522001, 1.15804", \
            "0.0204755, 0.0252564, 0.0360832, 0.0605303, 0.115786, 0.240432, 0.522059, 1.15814", \
            "0.0205132, 0.0252777, 0.036084, 0.06052, 0.115784, 0.240485, 0.522058, 1.15802", \
            "0.0216878, 0.0261165, 0.036412, 0.0605398, 0.115776, 0.240483, 0.522021, 1.15852", \
            "0.0262188, 0.0303903, 0.0395649, 0.0620136, 0.115812, 0.240415, 0.522007, 1.15844", \
            "0.0345826, 0.0389845, 0.0485071, 0.0691001, 0.118867, 0.240415, 0.522045, 1.15806", \
            "0.0482573, 0.0533753, 0.0640377, 0.0858037, 0.131792, 0.244855, 0.522049, 1.15812", \
            "0.0701113, 0.0762266, 0.0888389, 0.113669, 0.162205, 0.265436, 0.526487, 1.1582", \
            "0.105383, 0.112763, 0.127999, 0.157569, 0.212449, 0.318877, 0.555471, 1.16057", \
            "0.161268, 0.170342, 0.189339, 0.225879, 0.291114, 0.409358, 0.643487, 1.19649" \
          );
        }
      }
    }
  }
}
