/* Written by Crell from its own ngspice runs; header from the kit's Liberty. */
library ("crell_xor2_nB_A_Bn_An_pAn_Bn_A_B__tt_025C_1v80") {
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
  cell ("crell_xor2_nB_A_Bn_An_pAn_Bn_A_B") {
    area : 6.3802;
    cell_leakage_power : 3.13897;
    leakage_power () {
      value : 5.38148;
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
      value : 4.95295;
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
      capacitance : 0.00350781;
      rise_capacitance : 0.0035224;
      fall_capacitance : 0.00349322;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : input;
      capacitance : 0.00354924;
      rise_capacitance : 0.00354109;
      fall_capacitance : 0.00355738;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("X") {
      direction : output;
      function : "!((!A&!B)|(A&B))";
      max_capacitance : 0.0964561;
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
            "0.0729695, 0.0796317, 0.0944003, 0.126988, 0.199428, 0.361647, 0.727181, 1.55217", \
            "0.0757284, 0.0823928, 0.0971668, 0.129763, 0.202212, 0.364434, 0.729958, 1.55491", \
            "0.0804514, 0.0871181, 0.101905, 0.134537, 0.207023, 0.369267, 0.734817, 1.55976", \
            "0.0883896, 0.0950541, 0.109859, 0.142548, 0.215125, 0.37745, 0.743035, 1.56801", \
            "0.100224, 0.106855, 0.121637, 0.154347, 0.227006, 0.389424, 0.755064, 1.5801", \
            "0.115741, 0.122324, 0.137059, 0.169698, 0.242365, 0.40486, 0.770585, 1.59563", \
            "0.135971, 0.142457, 0.157021, 0.189562, 0.262198, 0.424666, 0.790469, 1.61555", \
            "0.162565, 0.168995, 0.183392, 0.215671, 0.288079, 0.45053, 0.816242, 1.64139", \
            "0.197229, 0.203824, 0.218252, 0.250298, 0.322441, 0.484637, 0.850269, 1.67531", \
            "0.241182, 0.248661, 0.264139, 0.296489, 0.368398, 0.530572, 0.896018, 1.72085" \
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
            "0.0570735, 0.0662677, 0.086952, 0.133352, 0.237528, 0.472285, 1.00249, 2.20128", \
            "0.0570862, 0.0663031, 0.0869485, 0.133356, 0.237458, 0.472453, 1.00248, 2.20005", \
            "0.0570796, 0.0662983, 0.0869736, 0.133305, 0.237411, 0.472255, 1.00254, 2.20139", \
            "0.0570078, 0.0662391, 0.0869696, 0.133319, 0.237579, 0.472199, 1.00248, 2.20016", \
            "0.0568861, 0.0660878, 0.0868034, 0.133287, 0.237587, 0.472494, 1.00247, 2.20086", \
            "0.0569586, 0.0661189, 0.0868136, 0.133277, 0.23742, 0.472517, 1.00291, 2.20116", \
            "0.0574078, 0.0663296, 0.0867841, 0.133205, 0.237523, 0.472288, 1.00272, 2.20114", \
            "0.0594291, 0.0679061, 0.0875925, 0.133296, 0.237543, 0.472611, 1.00285, 2.20109", \
            "0.0644667, 0.0723679, 0.0908689, 0.134754, 0.238131, 0.472615, 1.00299, 2.20128", \
            "0.0739306, 0.0817176, 0.0989768, 0.139841, 0.239884, 0.474007, 1.00383, 2.20085" \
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
            "0.0695717, 0.0738312, 0.0828767, 0.102075, 0.143994, 0.23778, 0.449416, 0.927288", \
            "0.0720836, 0.0763475, 0.0854037, 0.104607, 0.146536, 0.240321, 0.451954, 0.929834", \
            "0.0767993, 0.0810704, 0.0901529, 0.109398, 0.151359, 0.245165, 0.456795, 0.934658", \
            "0.085371, 0.0896645, 0.0988018, 0.118144, 0.160189, 0.254041, 0.465707, 0.943581", \
            "0.0989472, 0.103297, 0.11254, 0.132056, 0.174275, 0.268237, 0.479954, 0.957846", \
            "0.116066, 0.120568, 0.13009, 0.15, 0.19251, 0.286636, 0.49844, 0.976409", \
            "0.136166, 0.140858, 0.150703, 0.171064, 0.214114, 0.308578, 0.520489, 0.998501", \
            "0.15873, 0.163748, 0.174097, 0.195107, 0.238706, 0.333532, 0.54575, 1.02382", \
            "0.183345, 0.188935, 0.200158, 0.222189, 0.266714, 0.361912, 0.574395, 1.05261", \
            "0.209423, 0.215898, 0.228664, 0.252647, 0.298894, 0.395054, 0.607702, 1.08623" \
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
            "0.0234874, 0.0282715, 0.0389482, 0.0629901, 0.117742, 0.242244, 0.523994, 1.15996", \
            "0.0234912, 0.0282657, 0.0389507, 0.0629904, 0.117742, 0.242245, 0.523992, 1.16012", \
            "0.0235005, 0.0282774, 0.0389429, 0.0629886, 0.117725, 0.242227, 0.523981, 1.16", \
            "0.0235119, 0.0282906, 0.0389535, 0.0629849, 0.117715, 0.242233, 0.523963, 1.15999", \
            "0.0237276, 0.028458, 0.0390736, 0.063042, 0.117753, 0.242246, 0.524024, 1.15998", \
            "0.0246978, 0.0294072, 0.0399483, 0.0636509, 0.117988, 0.242216, 0.523982, 1.1601", \
            "0.0262153, 0.0308365, 0.0411967, 0.0646919, 0.118744, 0.242546, 0.524043, 1.1603", \
            "0.0288422, 0.033334, 0.0433888, 0.066313, 0.119651, 0.243082, 0.524213, 1.16018", \
            "0.0331133, 0.0374734, 0.0471548, 0.0692191, 0.121273, 0.243551, 0.524558, 1.16051", \
            "0.0396851, 0.0441007, 0.0536276, 0.0748125, 0.124859, 0.245082, 0.524848, 1.16068" \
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
            "0.0696074, 0.0761188, 0.0906305, 0.122918, 0.19512, 0.357195, 0.722657, 1.54755", \
            "0.0720175, 0.0785604, 0.0931288, 0.12549, 0.197759, 0.359876, 0.725398, 1.5503", \
            "0.0763408, 0.0829084, 0.0975283, 0.129977, 0.202346, 0.364553, 0.730083, 1.55504", \
            "0.0834414, 0.0900106, 0.10465, 0.137159, 0.209637, 0.371936, 0.737533, 1.56251", \
            "0.0946684, 0.101252, 0.115878, 0.148391, 0.220944, 0.383373, 0.749106, 1.57415", \
            "0.1099, 0.117495, 0.133654, 0.166761, 0.239377, 0.401943, 0.767862, 1.59295", \
            "0.12664, 0.135951, 0.155447, 0.194528, 0.270786, 0.433611, 0.799726, 1.62506", \
            "0.142725, 0.154726, 0.179567, 0.228066, 0.318738, 0.488757, 0.855292, 1.68097", \
            "0.159129, 0.174172, 0.205489, 0.266772, 0.37871, 0.577984, 0.95274, 1.7787", \
            "0.180714, 0.198967, 0.237058, 0.312434, 0.451503, 0.694157, 1.11973, 1.95009" \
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
            "0.0563357, 0.0655291, 0.0862647, 0.13273, 0.237222, 0.472134, 1.00263, 2.20122", \
            "0.0563524, 0.0655346, 0.0862612, 0.132696, 0.237103, 0.472436, 1.0029, 2.20127", \
            "0.0563691, 0.0655216, 0.0862678, 0.132738, 0.237261, 0.472443, 1.00253, 2.20114", \
            "0.0564776, 0.0656311, 0.0862537, 0.132718, 0.237267, 0.472413, 1.00252, 2.20147", \
            "0.0584719, 0.067164, 0.0870017, 0.132769, 0.237227, 0.472353, 1.00292, 2.20009", \
            "0.0678156, 0.0756779, 0.093946, 0.136813, 0.237591, 0.472391, 1.00317, 2.20121", \
            "0.0865892, 0.0950967, 0.113568, 0.152857, 0.246412, 0.472789, 1.00265, 2.20091", \
            "0.117155, 0.126756, 0.147227, 0.189389, 0.27661, 0.486544, 1.00245, 2.20097", \
            "0.160189, 0.171729, 0.196141, 0.245095, 0.340711, 0.535933, 1.01906, 2.20137", \
            "0.21655, 0.230631, 0.26041, 0.32004, 0.434072, 0.64658, 1.09211, 2.214" \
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
            "0.0424675, 0.0466408, 0.0556587, 0.0752041, 0.118036, 0.212839, 0.425233, 0.903562", \
            "0.0451451, 0.0493289, 0.0583598, 0.0779188, 0.120761, 0.215577, 0.427982, 0.906324", \
            "0.0494834, 0.0536922, 0.0627567, 0.0823514, 0.125226, 0.220059, 0.432479, 0.910804", \
            "0.0566055, 0.0608459, 0.0699674, 0.0896371, 0.132581, 0.22747, 0.439913, 0.918283", \
            "0.068755, 0.0731967, 0.0824296, 0.102115, 0.145198, 0.240203, 0.452727, 0.93113", \
            "0.0863292, 0.0914374, 0.102029, 0.123496, 0.167095, 0.262343, 0.475028, 0.953534", \
            "0.1098, 0.116179, 0.129263, 0.154942, 0.204058, 0.300859, 0.513907, 0.992621", \
            "0.139404, 0.147683, 0.164669, 0.197656, 0.257834, 0.366499, 0.581618, 1.06081", \
            "0.176163, 0.187029, 0.209361, 0.252697, 0.330565, 0.463447, 0.698621, 1.1794", \
            "0.222451, 0.236472, 0.265777, 0.322757, 0.42481, 0.596044, 0.878817, 1.38514" \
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
            "0.0381161, 0.0431697, 0.0546846, 0.0806194, 0.137571, 0.262812, 0.544894, 1.18135", \
            "0.0380572, 0.0431344, 0.0546784, 0.0806211, 0.13762, 0.262771, 0.544876, 1.1816", \
            "0.0377928, 0.0429203, 0.0545244, 0.0805498, 0.137596, 0.262759, 0.544832, 1.18134", \
            "0.0376707, 0.0426802, 0.0541006, 0.0801952, 0.137499, 0.262783, 0.54478, 1.1816", \
            "0.0401717, 0.0448696, 0.0557069, 0.080791, 0.137338, 0.262765, 0.544868, 1.18151", \
            "0.0482601, 0.052948, 0.0632812, 0.0864635, 0.140256, 0.262696, 0.544742, 1.18145", \
            "0.0624518, 0.0676959, 0.0789427, 0.102902, 0.152802, 0.26721, 0.544885, 1.18123", \
            "0.0849541, 0.091253, 0.104474, 0.131519, 0.184436, 0.287672, 0.54936, 1.18121", \
            "0.119481, 0.127354, 0.14368, 0.176009, 0.236994, 0.342053, 0.577997, 1.18364", \
            "0.171927, 0.182124, 0.202812, 0.242985, 0.316647, 0.436171, 0.665806, 1.21929" \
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
            "0.0705018, 0.0766787, 0.0905201, 0.121648, 0.192377, 0.353161, 0.717789, 1.54219", \
            "0.0732118, 0.0794186, 0.0933088, 0.124495, 0.195253, 0.356019, 0.720634, 1.54503", \
            "0.0776881, 0.0839499, 0.0979563, 0.129305, 0.20019, 0.360989, 0.72557, 1.54995", \
            "0.0849578, 0.0913266, 0.105548, 0.137231, 0.208428, 0.369372, 0.733939, 1.5583", \
            "0.0959296, 0.102371, 0.116773, 0.148794, 0.220377, 0.38155, 0.746159, 1.5705", \
            "0.110061, 0.116677, 0.131381, 0.163735, 0.235704, 0.397187, 0.761919, 1.58628", \
            "0.12862, 0.135136, 0.149788, 0.182628, 0.25533, 0.417138, 0.782058, 1.60637", \
            "0.153809, 0.160357, 0.174819, 0.207301, 0.280232, 0.44298, 0.808098, 1.63246", \
            "0.186584, 0.193758, 0.208643, 0.240854, 0.313412, 0.476369, 0.842241, 1.66674", \
            "0.227114, 0.23584, 0.252981, 0.286229, 0.358457, 0.521298, 0.887818, 1.7125" \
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
            "0.055692, 0.0650647, 0.0859955, 0.132695, 0.237119, 0.472402, 1.00294, 2.20127", \
            "0.0557419, 0.0650665, 0.0859761, 0.132735, 0.237287, 0.472382, 1.00299, 2.20058", \
            "0.0556769, 0.0650321, 0.0860022, 0.132712, 0.237161, 0.472336, 1.00276, 2.20077", \
            "0.0555803, 0.0649353, 0.0859285, 0.132683, 0.237252, 0.47241, 1.00285, 2.20125", \
            "0.0549932, 0.0645025, 0.08576, 0.132558, 0.237257, 0.47214, 1.00266, 2.20073", \
            "0.0528294, 0.0622914, 0.0833527, 0.130744, 0.237081, 0.472398, 1.00299, 2.2011", \
            "0.0502087, 0.0594925, 0.0806122, 0.128626, 0.234222, 0.471346, 1.00311, 2.20121", \
            "0.0510746, 0.0596361, 0.0794809, 0.125923, 0.232051, 0.468728, 1.00238, 2.20116", \
            "0.0561721, 0.0640607, 0.082256, 0.126071, 0.230168, 0.466958, 0.998706, 2.20046", \
            "0.0656148, 0.0738434, 0.0909133, 0.131039, 0.230801, 0.465651, 0.997902, 2.19668" \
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
            "0.0609494, 0.0651588, 0.0740468, 0.0929272, 0.134502, 0.228065, 0.439564, 0.917389", \
            "0.0634504, 0.0676708, 0.0765805, 0.0954833, 0.137068, 0.230623, 0.442132, 0.919913", \
            "0.0681411, 0.0723802, 0.0813294, 0.100285, 0.141909, 0.235475, 0.446969, 0.924791", \
            "0.0766187, 0.0808974, 0.0899328, 0.109014, 0.150742, 0.244362, 0.455876, 0.933709", \
            "0.0900854, 0.0944616, 0.103654, 0.122941, 0.164843, 0.258553, 0.470115, 0.947932", \
            "0.107186, 0.111821, 0.121452, 0.141329, 0.183529, 0.277307, 0.488891, 0.966688", \
            "0.127182, 0.132134, 0.142292, 0.162753, 0.205559, 0.299716, 0.511239, 0.98898", \
            "0.149287, 0.154756, 0.165675, 0.187072, 0.230489, 0.324918, 0.536742, 1.01443", \
            "0.173081, 0.179277, 0.19146, 0.214313, 0.258888, 0.35351, 0.565513, 1.04326", \
            "0.197992, 0.205154, 0.219219, 0.244852, 0.291882, 0.387622, 0.599585, 1.07764" \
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
            "0.0241186, 0.0287995, 0.0392861, 0.0630569, 0.117652, 0.242253, 0.523965, 1.16022", \
            "0.0241209, 0.0288072, 0.0392761, 0.063057, 0.117687, 0.242222, 0.523916, 1.16011", \
            "0.0241375, 0.0288161, 0.0392831, 0.0630409, 0.117686, 0.242252, 0.524014, 1.16032", \
            "0.0242042, 0.028864, 0.039297, 0.063035, 0.11768, 0.242253, 0.524028, 1.16035", \
            "0.024917, 0.0294347, 0.0396793, 0.0632057, 0.117716, 0.242152, 0.523857, 1.15996", \
            "0.0266077, 0.0311243, 0.0413645, 0.0644587, 0.118234, 0.242263, 0.524044, 1.15996", \
            "0.0294689, 0.033901, 0.0437748, 0.066338, 0.119564, 0.242875, 0.523929, 1.15998", \
            "0.0337963, 0.0381515, 0.0477259, 0.069474, 0.121255, 0.243857, 0.524553, 1.16034", \
            "0.0399142, 0.0443798, 0.0538274, 0.0746433, 0.124459, 0.245017, 0.525459, 1.16083", \
            "0.0486272, 0.053534, 0.0634526, 0.0838125, 0.131083, 0.248192, 0.526436, 1.16179" \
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
            "0.0565132, 0.0633852, 0.0783795, 0.111218, 0.183895, 0.346256, 0.711924, 1.53682", \
            "0.0586351, 0.0655616, 0.0806816, 0.113728, 0.186599, 0.3491, 0.714824, 1.53976", \
            "0.0626218, 0.0695452, 0.0847167, 0.117941, 0.191067, 0.353774, 0.719619, 1.54462", \
            "0.0694277, 0.0763083, 0.0914131, 0.124684, 0.198052, 0.361022, 0.72704, 1.55225", \
            "0.080008, 0.0871473, 0.102262, 0.135412, 0.208884, 0.372154, 0.738444, 1.56377", \
            "0.0917711, 0.100674, 0.11842, 0.153295, 0.226744, 0.390257, 0.756882, 1.58249", \
            "0.102692, 0.114607, 0.136806, 0.178671, 0.257604, 0.421343, 0.788403, 1.61444", \
            "0.108751, 0.125559, 0.155797, 0.20838, 0.303168, 0.475913, 0.8434, 1.66987", \
            "0.112703, 0.134148, 0.174376, 0.241612, 0.359365, 0.563311, 0.940269, 1.76719", \
            "0.119648, 0.145631, 0.195652, 0.279747, 0.426258, 0.675794, 1.10602, 1.93796" \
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
            "0.053865, 0.0633097, 0.0846615, 0.132092, 0.237339, 0.472527, 1.00305, 2.20123", \
            "0.0538158, 0.0633188, 0.0845978, 0.132111, 0.237254, 0.472539, 1.00312, 2.20108", \
            "0.0536923, 0.063168, 0.0845567, 0.132073, 0.237302, 0.472535, 1.0031, 2.20103", \
            "0.0536815, 0.0630927, 0.0843819, 0.131893, 0.237282, 0.472411, 1.0025, 2.20115", \
            "0.0571158, 0.0658251, 0.085939, 0.131984, 0.237242, 0.472501, 1.00287, 2.2008", \
            "0.0691879, 0.0765203, 0.0944477, 0.137958, 0.238347, 0.472525, 1.0025, 2.20048", \
            "0.090206, 0.0984201, 0.116154, 0.156823, 0.249798, 0.473475, 1.00321, 2.20129", \
            "0.1226, 0.132207, 0.152508, 0.194514, 0.284602, 0.489962, 1.00288, 2.20113", \
            "0.169104, 0.180129, 0.204087, 0.251663, 0.352568, 0.544057, 1.02185, 2.20035", \
            "0.234461, 0.246877, 0.274356, 0.33166, 0.447113, 0.660837, 1.09876, 2.21503" \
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
            "0.0344769, 0.0387832, 0.0479186, 0.0675149, 0.110372, 0.205201, 0.417614, 0.895967", \
            "0.0368177, 0.0411453, 0.0503086, 0.0699393, 0.112822, 0.207668, 0.420088, 0.898447", \
            "0.0411515, 0.0455006, 0.0547041, 0.0743853, 0.117321, 0.212199, 0.424638, 0.90301", \
            "0.0492717, 0.0535117, 0.0626915, 0.0824183, 0.125416, 0.220349, 0.432828, 0.91121", \
            "0.0635064, 0.0681507, 0.0774527, 0.0968329, 0.139843, 0.234817, 0.447324, 0.925731", \
            "0.0815224, 0.0874886, 0.0995333, 0.12237, 0.165465, 0.260354, 0.472828, 0.951212", \
            "0.103992, 0.111631, 0.127226, 0.157049, 0.209887, 0.305434, 0.517642, 0.995911", \
            "0.13234, 0.142039, 0.162058, 0.200665, 0.269603, 0.384488, 0.596513, 1.0742", \
            "0.168476, 0.180782, 0.206378, 0.255964, 0.345001, 0.4948, 0.735674, 1.21176", \
            "0.215035, 0.230569, 0.26319, 0.326762, 0.440885, 0.634405, 0.948071, 1.45387" \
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
            "0.0368194, 0.0419702, 0.053528, 0.0797271, 0.137384, 0.262815, 0.544847, 1.1816", \
            "0.0365387, 0.0417534, 0.0533847, 0.0796717, 0.137375, 0.262786, 0.544872, 1.1816", \
            "0.0357524, 0.0411141, 0.0530322, 0.0795141, 0.137332, 0.26273, 0.544891, 1.18161", \
            "0.0367859, 0.0417476, 0.0530174, 0.0791021, 0.13727, 0.262726, 0.544804, 1.18161", \
            "0.0430195, 0.0474039, 0.0575944, 0.0817476, 0.137262, 0.262768, 0.544826, 1.18152", \
            "0.0553047, 0.06062, 0.0714541, 0.0932246, 0.143526, 0.262649, 0.544871, 1.18139", \
            "0.0731937, 0.0798523, 0.0932928, 0.119187, 0.165792, 0.270656, 0.544861, 1.1816", \
            "0.0993632, 0.107823, 0.124801, 0.157115, 0.213674, 0.305253, 0.551732, 1.1813", \
            "0.137937, 0.148852, 0.170512, 0.211192, 0.282763, 0.388199, 0.599821, 1.18422", \
            "0.195587, 0.209952, 0.23806, 0.289727, 0.379638, 0.515508, 0.734263, 1.24215" \
          );
        }
      }
    }
  }
}
