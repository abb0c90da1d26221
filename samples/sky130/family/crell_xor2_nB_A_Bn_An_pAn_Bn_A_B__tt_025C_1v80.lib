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
      capacitance : 0.0035501;
      rise_capacitance : 0.00354282;
      fall_capacitance : 0.00355738;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("X") {
      direction : output;
      function : "!((!A&!B)|(A&B))";
      max_capacitance : 0.0961023;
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
            "0.0729703, 0.0796317, 0.0944003, 0.126988, 0.199429, 0.361661, 0.727207, 1.55217", \
            "0.0757284, 0.0823928, 0.0971668, 0.129763, 0.202213, 0.364434, 0.72997, 1.55492", \
            "0.0804514, 0.0871181, 0.101905, 0.134537, 0.207023, 0.369269, 0.734837, 1.55981", \
            "0.0883896, 0.0950541, 0.109859, 0.142548, 0.215125, 0.377459, 0.743035, 1.56801", \
            "0.100224, 0.106855, 0.121637, 0.154347, 0.227006, 0.389424, 0.755077, 1.5801", \
            "0.115741, 0.122324, 0.137059, 0.169698, 0.242365, 0.40486, 0.770592, 1.59563", \
            "0.135971, 0.142457, 0.157021, 0.189562, 0.262198, 0.424666, 0.790469, 1.61555", \
            "0.162565, 0.168995, 0.183392, 0.215671, 0.288079, 0.45053, 0.816242, 1.64139", \
            "0.197229, 0.203824, 0.218252, 0.250298, 0.322442, 0.484637, 0.850273, 1.67535", \
            "0.241214, 0.248685, 0.264169, 0.296519, 0.368428, 0.530601, 0.896041, 1.72088" \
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
            "0.0570741, 0.0662677, 0.0869567, 0.133352, 0.237528, 0.472551, 1.00303, 2.20128", \
            "0.0570862, 0.0663031, 0.0870065, 0.133356, 0.237458, 0.472454, 1.00255, 2.20005", \
            "0.0570809, 0.0662983, 0.0870006, 0.133305, 0.237427, 0.472255, 1.00254, 2.20139", \
            "0.0570157, 0.0662391, 0.0869701, 0.133319, 0.237579, 0.472559, 1.00253, 2.20118", \
            "0.0568861, 0.0660891, 0.0868147, 0.133287, 0.237587, 0.472494, 1.00258, 2.20108", \
            "0.0569665, 0.0661274, 0.0868177, 0.133284, 0.237526, 0.472517, 1.00304, 2.2012", \
            "0.0574122, 0.0663296, 0.0867841, 0.133249, 0.237656, 0.472288, 1.00298, 2.20126", \
            "0.0594291, 0.0679231, 0.0876132, 0.13334, 0.237543, 0.472611, 1.00285, 2.2011", \
            "0.0644667, 0.0724246, 0.0908689, 0.134763, 0.238134, 0.472615, 1.00299, 2.20128", \
            "0.0739311, 0.0817217, 0.0990058, 0.139841, 0.23989, 0.474007, 1.00383, 2.20116" \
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
            "0.0236204, 0.0283764, 0.0390372, 0.0630439, 0.117765, 0.242258, 0.524026, 1.16036", \
            "0.023621, 0.0283787, 0.0390375, 0.0630392, 0.117768, 0.242245, 0.524039, 1.16012", \
            "0.0236208, 0.0283781, 0.0390393, 0.0630225, 0.117771, 0.242227, 0.524006, 1.16032", \
            "0.0236426, 0.0283914, 0.039039, 0.0630357, 0.117762, 0.242235, 0.524039, 1.16036", \
            "0.0239126, 0.0286135, 0.039197, 0.0631069, 0.117781, 0.242256, 0.524024, 1.16033", \
            "0.024995, 0.029664, 0.0401446, 0.0637753, 0.118059, 0.242281, 0.524024, 1.16036", \
            "0.0266701, 0.0312194, 0.041483, 0.0648687, 0.118826, 0.242606, 0.524043, 1.1603", \
            "0.0295201, 0.0339061, 0.0438248, 0.0665953, 0.119761, 0.243143, 0.524342, 1.16036", \
            "0.0340035, 0.0382543, 0.0477871, 0.0696391, 0.121494, 0.243596, 0.524647, 1.16054", \
            "0.0407771, 0.0450766, 0.0544953, 0.0754197, 0.125202, 0.245161, 0.524983, 1.16077" \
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
            "0.0696074, 0.0761188, 0.0906305, 0.122918, 0.19512, 0.357195, 0.722657, 1.54755", \
            "0.0720175, 0.0785604, 0.0931288, 0.12549, 0.197759, 0.359876, 0.725398, 1.5503", \
            "0.0763408, 0.0829084, 0.0975283, 0.129977, 0.202346, 0.364553, 0.730083, 1.55504", \
            "0.0834414, 0.0900106, 0.10465, 0.137159, 0.209637, 0.371936, 0.737533, 1.56251", \
            "0.0946684, 0.101252, 0.115878, 0.148391, 0.220944, 0.383373, 0.749106, 1.57415", \
            "0.1099, 0.117495, 0.133654, 0.166761, 0.239377, 0.401943, 0.767862, 1.59295", \
            "0.12664, 0.135951, 0.155447, 0.194528, 0.270786, 0.433611, 0.799726, 1.62506", \
            "0.142725, 0.154726, 0.179567, 0.228066, 0.318738, 0.488757, 0.855292, 1.68097", \
            "0.159129, 0.174172, 0.205489, 0.266772, 0.37871, 0.577984, 0.95274, 1.7787", \
            "0.180793, 0.198967, 0.237058, 0.312434, 0.451503, 0.694157, 1.11973, 1.95009" \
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
            "0.0563357, 0.0655291, 0.0862647, 0.13273, 0.237256, 0.472159, 1.0028, 2.20135", \
            "0.0563524, 0.0655346, 0.0862612, 0.132717, 0.237257, 0.472436, 1.00315, 2.20127", \
            "0.0563691, 0.0655216, 0.0862678, 0.13274, 0.237266, 0.472443, 1.00259, 2.2012", \
            "0.0564907, 0.0656311, 0.0862555, 0.132718, 0.237267, 0.472441, 1.00257, 2.20147", \
            "0.059043, 0.067661, 0.0873319, 0.132856, 0.237229, 0.472432, 1.00292, 2.20121", \
            "0.0690819, 0.0768147, 0.0948207, 0.137354, 0.23773, 0.472391, 1.00317, 2.20132", \
            "0.0882647, 0.0966929, 0.114949, 0.153936, 0.246892, 0.472838, 1.00269, 2.20129", \
            "0.118603, 0.128176, 0.148547, 0.190578, 0.277391, 0.487067, 1.00286, 2.20121", \
            "0.1606, 0.172215, 0.196714, 0.245797, 0.341491, 0.536358, 1.01962, 2.20137", \
            "0.216551, 0.230631, 0.26041, 0.320146, 0.434277, 0.647067, 1.09239, 2.214" \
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
            "0.0381161, 0.0431697, 0.0546846, 0.0806194, 0.137571, 0.262812, 0.544894, 1.18141", \
            "0.0380572, 0.0431344, 0.0546784, 0.0806211, 0.13762, 0.262771, 0.544876, 1.18161", \
            "0.0377928, 0.0429203, 0.0545244, 0.0805498, 0.137596, 0.262777, 0.544832, 1.18161", \
            "0.0376707, 0.0426802, 0.0541006, 0.0801952, 0.137499, 0.262783, 0.544875, 1.1816", \
            "0.0402738, 0.0449212, 0.0557069, 0.080791, 0.137338, 0.262765, 0.544868, 1.18151", \
            "0.048717, 0.0533768, 0.0636185, 0.0866205, 0.140401, 0.262784, 0.544822, 1.18163", \
            "0.063275, 0.0684917, 0.0796247, 0.103421, 0.153318, 0.267462, 0.544885, 1.18147", \
            "0.086147, 0.0924174, 0.105502, 0.132345, 0.185224, 0.288212, 0.54938, 1.18167", \
            "0.120921, 0.128767, 0.144933, 0.177085, 0.237989, 0.343, 0.578539, 1.18364", \
            "0.173098, 0.183306, 0.203947, 0.244058, 0.317651, 0.437229, 0.666641, 1.21962" \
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
            "0.0719007, 0.0782504, 0.0924085, 0.124012, 0.195274, 0.35649, 0.721365, 1.54594", \
            "0.0743165, 0.0806638, 0.0948199, 0.126415, 0.197647, 0.35881, 0.723621, 1.54823", \
            "0.0784897, 0.0848648, 0.0990917, 0.130808, 0.202138, 0.363334, 0.728119, 1.55268", \
            "0.0854672, 0.09192, 0.106319, 0.138326, 0.20996, 0.371321, 0.736181, 1.5607", \
            "0.0962276, 0.102729, 0.11726, 0.149546, 0.221541, 0.383146, 0.748064, 1.57257", \
            "0.11023, 0.116883, 0.131659, 0.164208, 0.236536, 0.398456, 0.763525, 1.58808", \
            "0.128711, 0.135232, 0.149934, 0.18289, 0.255861, 0.418089, 0.783393, 1.60803", \
            "0.153859, 0.160411, 0.174891, 0.207424, 0.280515, 0.443619, 0.809141, 1.63388", \
            "0.186622, 0.193791, 0.208675, 0.240907, 0.313527, 0.476695, 0.842997, 1.66785", \
            "0.227132, 0.235849, 0.252991, 0.286241, 0.358488, 0.52142, 0.888215, 1.71331" \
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
            "0.0557983, 0.0651475, 0.0860346, 0.132767, 0.237287, 0.472454, 1.00294, 2.20127", \
            "0.0557976, 0.0651477, 0.0860764, 0.132763, 0.237287, 0.472448, 1.00299, 2.20126", \
            "0.0557526, 0.0651064, 0.0860516, 0.132712, 0.237279, 0.47234, 1.00299, 2.20109", \
            "0.0556067, 0.0649918, 0.0859511, 0.132683, 0.237283, 0.47241, 1.00304, 2.20133", \
            "0.0550308, 0.064544, 0.08576, 0.132562, 0.237286, 0.472404, 1.00309, 2.20127", \
            "0.0528489, 0.0623119, 0.0833754, 0.130809, 0.237139, 0.472447, 1.00299, 2.20126", \
            "0.0503677, 0.0595352, 0.0806215, 0.128626, 0.23424, 0.471444, 1.00311, 2.20121", \
            "0.0513553, 0.0598776, 0.0796335, 0.125925, 0.232057, 0.468728, 1.00238, 2.20116", \
            "0.0563641, 0.0642401, 0.0824134, 0.126179, 0.230173, 0.46696, 0.999212, 2.20132", \
            "0.0656813, 0.0739242, 0.09101, 0.131168, 0.230941, 0.465874, 0.997902, 2.19691" \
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
            "0.107186, 0.111821, 0.121452, 0.141329, 0.18353, 0.277307, 0.488891, 0.966688", \
            "0.127182, 0.132139, 0.142292, 0.162753, 0.205559, 0.299716, 0.511239, 0.989003", \
            "0.149305, 0.154756, 0.165675, 0.187072, 0.230489, 0.324918, 0.536742, 1.01443", \
            "0.173087, 0.179298, 0.19146, 0.214313, 0.258889, 0.353511, 0.565513, 1.04327", \
            "0.198008, 0.205154, 0.219219, 0.244854, 0.291882, 0.387622, 0.599585, 1.07765" \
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
            "0.024122, 0.0288073, 0.0392899, 0.0630569, 0.117692, 0.242253, 0.523965, 1.16034", \
            "0.0241266, 0.028809, 0.039278, 0.063057, 0.117688, 0.242222, 0.524025, 1.16032", \
            "0.0241415, 0.0288173, 0.0392846, 0.0630409, 0.117686, 0.242252, 0.524014, 1.16032", \
            "0.0242076, 0.028864, 0.0393005, 0.063035, 0.11768, 0.242253, 0.524028, 1.16035", \
            "0.024917, 0.0294347, 0.0396793, 0.0632103, 0.117716, 0.242246, 0.524029, 1.16003", \
            "0.0266186, 0.031131, 0.0413645, 0.0644681, 0.118234, 0.242263, 0.524044, 1.16023", \
            "0.0294689, 0.033901, 0.0437748, 0.0663408, 0.119564, 0.242876, 0.523997, 1.16014", \
            "0.0337985, 0.0381557, 0.0477329, 0.069474, 0.121255, 0.243889, 0.524616, 1.16034", \
            "0.0399284, 0.0443997, 0.0538274, 0.0746433, 0.124459, 0.245025, 0.525459, 1.16091", \
            "0.0486272, 0.053534, 0.0634526, 0.0838173, 0.131099, 0.248192, 0.526436, 1.16181" \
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
            "0.0572307, 0.0641442, 0.0792359, 0.112252, 0.185203, 0.347942, 0.71398, 1.53937", \
            "0.0594321, 0.0663901, 0.0815921, 0.1148, 0.187934, 0.350792, 0.716923, 1.54227", \
            "0.063387, 0.0703313, 0.0855733, 0.11894, 0.192312, 0.355378, 0.721623, 1.54716", \
            "0.0699029, 0.0767956, 0.0919641, 0.125368, 0.198975, 0.362308, 0.728808, 1.55445", \
            "0.0802555, 0.0874031, 0.102553, 0.135818, 0.2095, 0.373112, 0.73984, 1.56563", \
            "0.0921782, 0.101031, 0.118754, 0.153662, 0.227275, 0.391073, 0.758105, 1.58419", \
            "0.104177, 0.11582, 0.137717, 0.179413, 0.258292, 0.422191, 0.78956, 1.61588", \
            "0.113312, 0.129291, 0.158335, 0.210205, 0.304482, 0.477013, 0.844643, 1.67136", \
            "0.121256, 0.141743, 0.179723, 0.245264, 0.36184, 0.564996, 0.941692, 1.76875", \
            "0.131008, 0.155998, 0.203374, 0.285034, 0.430062, 0.678341, 1.10782, 1.93961" \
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
            "0.053865, 0.0633602, 0.0846754, 0.132116, 0.237391, 0.472545, 1.00305, 2.20141", \
            "0.0538295, 0.0633207, 0.0846555, 0.132173, 0.237394, 0.472539, 1.00312, 2.20108", \
            "0.0537608, 0.0632196, 0.0845662, 0.132073, 0.237302, 0.472535, 1.0031, 2.20133", \
            "0.0538467, 0.063148, 0.0843819, 0.131993, 0.237341, 0.472537, 1.00308, 2.20131", \
            "0.0578163, 0.0659968, 0.085939, 0.13199, 0.237242, 0.472501, 1.00287, 2.2012", \
            "0.0715523, 0.0775739, 0.0945584, 0.137958, 0.239838, 0.472525, 1.00279, 2.20131", \
            "0.0947223, 0.101545, 0.116477, 0.156823, 0.254532, 0.474722, 1.00321, 2.20129", \
            "0.128297, 0.137171, 0.15467, 0.194514, 0.294092, 0.494801, 1.00288, 2.20118", \
            "0.174764, 0.185378, 0.207938, 0.251663, 0.360791, 0.553795, 1.02451, 2.20138", \
            "0.240303, 0.252242, 0.278853, 0.33166, 0.447464, 0.676189, 1.10519, 2.21666" \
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
            "0.215035, 0.230569, 0.26319, 0.326778, 0.440885, 0.634405, 0.948071, 1.45387" \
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
            "0.0365387, 0.0417534, 0.0533847, 0.0796717, 0.137375, 0.262786, 0.544872, 1.18163", \
            "0.0357524, 0.0411141, 0.0530322, 0.0795141, 0.137332, 0.26278, 0.544891, 1.18161", \
            "0.0367859, 0.0417476, 0.0530174, 0.0791021, 0.13727, 0.262779, 0.544804, 1.18161", \
            "0.0430195, 0.0474039, 0.0575944, 0.0817476, 0.137262, 0.262777, 0.544826, 1.18162", \
            "0.0553047, 0.06062, 0.0714541, 0.0932246, 0.143544, 0.262649, 0.544894, 1.18164", \
            "0.0731937, 0.0798523, 0.0932928, 0.119187, 0.165828, 0.270675, 0.544861, 1.18161", \
            "0.0993632, 0.107823, 0.124801, 0.157115, 0.213701, 0.305381, 0.551732, 1.18141", \
            "0.137941, 0.148856, 0.170512, 0.211208, 0.282774, 0.388234, 0.599821, 1.18422", \
            "0.195606, 0.209981, 0.238069, 0.28973, 0.379638, 0.515537, 0.734263, 1.24215" \
          );
        }
      }
    }
  }
}
