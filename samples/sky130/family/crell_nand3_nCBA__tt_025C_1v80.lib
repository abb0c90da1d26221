/* Written by Crell from its own ngspice runs; header from the kit's Liberty. */
library ("crell_nand3_nCBA__tt_025C_1v80") {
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
  cell ("crell_nand3_nCBA") {
    area : 3.869;
    cell_leakage_power : 1.00915;
    leakage_power () {
      value : 7.80363e-06;
      when : "!A&!B&!C";
    }
    leakage_power () {
      value : 1.21798e-05;
      when : "!A&!B&C";
    }
    leakage_power () {
      value : 1.24314e-05;
      when : "!A&B&!C";
    }
    leakage_power () {
      value : 6.49646e-05;
      when : "!A&B&C";
    }
    leakage_power () {
      value : 1.04596e-05;
      when : "A&!B&!C";
    }
    leakage_power () {
      value : 6.52823e-05;
      when : "A&!B&C";
    }
    leakage_power () {
      value : 0.000137082;
      when : "A&B&!C";
    }
    leakage_power () {
      value : 8.07288;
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
      capacitance : 0.00211246;
      rise_capacitance : 0.00213813;
      fall_capacitance : 0.00208679;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : input;
      capacitance : 0.00211702;
      rise_capacitance : 0.00214037;
      fall_capacitance : 0.00209367;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("C") {
      direction : input;
      capacitance : 0.00267183;
      rise_capacitance : 0.00266665;
      fall_capacitance : 0.00267702;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "!(A&B&C)";
      max_capacitance : 0.15;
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
            "0.0363194, 0.0396815, 0.047072, 0.0631978, 0.0986503, 0.17742, 0.35423, 0.752617", \
            "0.0388442, 0.0422208, 0.0496305, 0.0657839, 0.101261, 0.180047, 0.356866, 0.75526", \
            "0.0434104, 0.0467981, 0.0542302, 0.0704188, 0.105934, 0.184751, 0.361579, 0.759996", \
            "0.0516969, 0.0550535, 0.0624731, 0.0786717, 0.114211, 0.193051, 0.36991, 0.768337", \
            "0.0659191, 0.0696832, 0.0774182, 0.0933775, 0.128861, 0.207675, 0.38451, 0.782944", \
            "0.0833612, 0.0883765, 0.0986827, 0.118475, 0.154812, 0.233436, 0.410163, 0.808524", \
            "0.102961, 0.109637, 0.123411, 0.150033, 0.197419, 0.278912, 0.455207, 0.853317", \
            "0.12342, 0.132103, 0.150221, 0.185701, 0.249596, 0.3551, 0.534621, 0.931902", \
            "0.143238, 0.154238, 0.177348, 0.223271, 0.308002, 0.450451, 0.672993, 1.07027", \
            "0.159841, 0.173526, 0.202418, 0.260314, 0.369125, 0.558086, 0.858861, 1.31385" \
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
            "0.0344986, 0.0390163, 0.0492107, 0.0721292, 0.124065, 0.241319, 0.505894, 1.10403", \
            "0.0344849, 0.0390101, 0.0491945, 0.0721281, 0.124031, 0.241299, 0.506111, 1.10402", \
            "0.0342907, 0.038897, 0.0491661, 0.0721607, 0.124027, 0.24119, 0.506194, 1.10362", \
            "0.0357189, 0.0399105, 0.049534, 0.0720688, 0.124024, 0.241281, 0.50596, 1.10386", \
            "0.0434012, 0.0469248, 0.0552431, 0.0752715, 0.124281, 0.241296, 0.506119, 1.10374", \
            "0.0589704, 0.0632579, 0.0719882, 0.0890487, 0.131822, 0.241628, 0.505873, 1.10389", \
            "0.0809011, 0.0867272, 0.0983919, 0.119849, 0.158291, 0.254064, 0.506127, 1.10362", \
            "0.110702, 0.118678, 0.134855, 0.164245, 0.213686, 0.298744, 0.521174, 1.10408", \
            "0.150737, 0.161656, 0.183579, 0.224264, 0.292321, 0.398332, 0.590382, 1.11541", \
            "0.206675, 0.221079, 0.250051, 0.304356, 0.398361, 0.544663, 0.762361, 1.21165" \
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
            "0.049384, 0.0540652, 0.0644779, 0.0876401, 0.139532, 0.256237, 0.519676, 1.11453", \
            "0.0517978, 0.0565324, 0.0670455, 0.0903393, 0.142349, 0.259135, 0.522618, 1.11749", \
            "0.0557833, 0.0605626, 0.071169, 0.094615, 0.146791, 0.263699, 0.52725, 1.12217", \
            "0.0623742, 0.0671609, 0.0778103, 0.101385, 0.153759, 0.270847, 0.534514, 1.12949", \
            "0.0730652, 0.0780825, 0.088855, 0.112469, 0.165005, 0.282317, 0.546152, 1.14122", \
            "0.0879587, 0.093665, 0.105814, 0.131087, 0.18391, 0.301436, 0.5655, 1.16073", \
            "0.10768, 0.114773, 0.129429, 0.158566, 0.216164, 0.33442, 0.598742, 1.19421", \
            "0.131701, 0.141149, 0.160306, 0.196818, 0.264108, 0.391809, 0.656732, 1.25247", \
            "0.159792, 0.172697, 0.198539, 0.246732, 0.331388, 0.479434, 0.758205, 1.35418", \
            "0.193825, 0.211264, 0.246003, 0.310165, 0.420778, 0.604304, 0.92183, 1.53208" \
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
            "0.0329525, 0.038894, 0.0523317, 0.0826318, 0.151084, 0.305368, 0.653976, 1.44155", \
            "0.0329539, 0.0388936, 0.0523221, 0.082646, 0.151057, 0.305438, 0.654064, 1.44124", \
            "0.032981, 0.0389065, 0.0523338, 0.0826351, 0.151089, 0.30531, 0.653831, 1.44156", \
            "0.0333933, 0.0391581, 0.0524032, 0.0826386, 0.151072, 0.305383, 0.654052, 1.44145", \
            "0.0364444, 0.0417401, 0.0541535, 0.08325, 0.151054, 0.305449, 0.654002, 1.44145", \
            "0.0439994, 0.0492341, 0.0610264, 0.0877596, 0.152587, 0.305373, 0.65393, 1.4414", \
            "0.0576599, 0.0629767, 0.0748938, 0.101323, 0.161138, 0.307436, 0.653984, 1.44139", \
            "0.0813596, 0.0870065, 0.0993647, 0.126387, 0.185562, 0.321155, 0.655782, 1.44158", \
            "0.120912, 0.127022, 0.140394, 0.169306, 0.230282, 0.362403, 0.674717, 1.44168", \
            "0.184136, 0.190784, 0.205914, 0.238548, 0.305147, 0.441786, 0.738521, 1.46303" \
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
            "0.031805, 0.0350093, 0.0421133, 0.0578243, 0.0927993, 0.171127, 0.347576, 0.745739", \
            "0.0343057, 0.0375337, 0.044679, 0.0604485, 0.095484, 0.173856, 0.350338, 0.748497", \
            "0.0388158, 0.0420537, 0.0492312, 0.0650561, 0.100165, 0.178598, 0.355117, 0.753315", \
            "0.0470594, 0.0502575, 0.0574098, 0.0732378, 0.108392, 0.18689, 0.363459, 0.761684", \
            "0.0593954, 0.0634882, 0.0717991, 0.0878743, 0.122954, 0.201455, 0.378046, 0.776258", \
            "0.0735978, 0.0791217, 0.0903379, 0.111503, 0.148824, 0.227121, 0.403636, 0.801845", \
            "0.0887198, 0.0961003, 0.111194, 0.13984, 0.189667, 0.272493, 0.4486, 0.846583", \
            "0.103382, 0.112949, 0.132743, 0.170943, 0.238343, 0.347241, 0.527878, 0.925117", \
            "0.115471, 0.127615, 0.15286, 0.202245, 0.291665, 0.439056, 0.665504, 1.06332", \
            "0.120667, 0.136, 0.167834, 0.230361, 0.345368, 0.541168, 0.847967, 1.30668" \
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
            "0.0285479, 0.0330773, 0.0432688, 0.0662807, 0.118292, 0.235431, 0.500109, 1.09753", \
            "0.0285635, 0.0330582, 0.0432623, 0.0662805, 0.118247, 0.235527, 0.500048, 1.09815", \
            "0.028533, 0.0330459, 0.043265, 0.0662755, 0.118268, 0.23548, 0.500094, 1.09812", \
            "0.0313265, 0.0352283, 0.0444228, 0.0663557, 0.118247, 0.235547, 0.500114, 1.09809", \
            "0.0408475, 0.044077, 0.0517009, 0.070743, 0.118794, 0.235529, 0.500141, 1.09816", \
            "0.0559174, 0.0604241, 0.0694479, 0.0863442, 0.127582, 0.236075, 0.500103, 1.09816", \
            "0.0772026, 0.0833812, 0.0955562, 0.117584, 0.155823, 0.249673, 0.500292, 1.0981", \
            "0.105997, 0.114522, 0.131369, 0.1617, 0.211611, 0.296382, 0.516338, 1.09818", \
            "0.146013, 0.157215, 0.179956, 0.221516, 0.290493, 0.396941, 0.587437, 1.11053", \
            "0.204303, 0.219091, 0.248346, 0.303274, 0.397256, 0.543456, 0.761499, 1.20761" \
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
            "0.0439247, 0.0486056, 0.0590164, 0.0821785, 0.134068, 0.250775, 0.514213, 1.10907", \
            "0.046154, 0.0508897, 0.0614014, 0.0846955, 0.136706, 0.253492, 0.516972, 1.11185", \
            "0.050315, 0.0550959, 0.065699, 0.0891457, 0.141322, 0.25823, 0.521784, 1.11671", \
            "0.0577449, 0.0625332, 0.0731846, 0.0967574, 0.149128, 0.266214, 0.529882, 1.12486", \
            "0.0701232, 0.0754381, 0.0864553, 0.110119, 0.16268, 0.280002, 0.543844, 1.13891", \
            "0.0867675, 0.0934347, 0.107014, 0.133512, 0.186486, 0.304098, 0.568196, 1.16344", \
            "0.107325, 0.116163, 0.133977, 0.167486, 0.227889, 0.346249, 0.610731, 1.20623", \
            "0.13257, 0.14425, 0.167716, 0.211656, 0.288459, 0.419908, 0.685038, 1.28098", \
            "0.165057, 0.18036, 0.210979, 0.268098, 0.367882, 0.533123, 0.814665, 1.41146", \
            "0.210648, 0.230176, 0.269363, 0.342619, 0.470828, 0.683965, 1.02822, 1.63886" \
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
            "0.0329477, 0.0388929, 0.0523247, 0.0826476, 0.151089, 0.305441, 0.653932, 1.44155", \
            "0.0329524, 0.0388956, 0.0523243, 0.0826448, 0.151089, 0.305412, 0.65391, 1.44144", \
            "0.0329845, 0.0389024, 0.0523362, 0.0826431, 0.151073, 0.305351, 0.654117, 1.44137", \
            "0.0337771, 0.0393914, 0.0524571, 0.082646, 0.151064, 0.305386, 0.653985, 1.44128", \
            "0.0387171, 0.0435946, 0.0552747, 0.0834992, 0.151052, 0.305441, 0.654098, 1.44147", \
            "0.0496709, 0.054831, 0.0658284, 0.0903925, 0.152879, 0.305385, 0.653981, 1.44134", \
            "0.0666465, 0.0725233, 0.0848663, 0.110483, 0.165518, 0.307377, 0.654024, 1.44141", \
            "0.0931657, 0.0998812, 0.114199, 0.14345, 0.201014, 0.326646, 0.654811, 1.44097", \
            "0.134691, 0.142372, 0.158966, 0.193063, 0.259414, 0.38616, 0.679129, 1.44149", \
            "0.197728, 0.206921, 0.226964, 0.267895, 0.346436, 0.492499, 0.770393, 1.46436" \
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
            "0.0228113, 0.0261892, 0.0335418, 0.0494958, 0.0845888, 0.162918, 0.339382, 0.737513", \
            "0.025268, 0.0286139, 0.0359852, 0.052037, 0.087285, 0.16577, 0.342262, 0.740418", \
            "0.0298809, 0.0331488, 0.040435, 0.0565066, 0.091884, 0.170493, 0.347083, 0.745307", \
            "0.0372102, 0.0411421, 0.0486244, 0.0645438, 0.0999501, 0.178727, 0.355419, 0.753706", \
            "0.0454081, 0.0507065, 0.0609701, 0.0791312, 0.11432, 0.193102, 0.369945, 0.768366", \
            "0.0541036, 0.061213, 0.0750773, 0.0996986, 0.140091, 0.218562, 0.395417, 0.79391", \
            "0.0627863, 0.0720321, 0.0903153, 0.123394, 0.178046, 0.263814, 0.440191, 0.83845", \
            "0.0708808, 0.0825621, 0.105905, 0.149141, 0.222479, 0.33673, 0.519319, 0.91688", \
            "0.0767258, 0.0913935, 0.12069, 0.175588, 0.271263, 0.425118, 0.656642, 1.05515", \
            "0.0763674, 0.0947706, 0.131648, 0.200591, 0.322135, 0.524424, 0.836823, 1.29937" \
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
            "0.0205422, 0.0250302, 0.035186, 0.0581401, 0.11004, 0.227129, 0.491702, 1.08952", \
            "0.0205418, 0.025031, 0.035198, 0.0581329, 0.110021, 0.227108, 0.49181, 1.08911", \
            "0.0214844, 0.025478, 0.0351862, 0.0581315, 0.110038, 0.227112, 0.491837, 1.0889", \
            "0.0267067, 0.0298504, 0.0379224, 0.0586021, 0.110051, 0.227124, 0.49159, 1.08955", \
            "0.0370286, 0.0407645, 0.0477015, 0.0647722, 0.110958, 0.227194, 0.491789, 1.08957", \
            "0.0508752, 0.0558789, 0.0655517, 0.0827781, 0.121438, 0.227894, 0.491664, 1.08946", \
            "0.0697866, 0.076646, 0.0899249, 0.113229, 0.151844, 0.242798, 0.491713, 1.0896", \
            "0.096308, 0.105136, 0.122895, 0.154849, 0.206708, 0.291353, 0.508659, 1.08933", \
            "0.136098, 0.146947, 0.169209, 0.211249, 0.282301, 0.391047, 0.58136, 1.1024", \
            "0.198461, 0.211577, 0.238641, 0.290887, 0.384284, 0.533446, 0.754559, 1.20018" \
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
            "0.0306109, 0.035364, 0.0458967, 0.0691917, 0.121185, 0.237951, 0.501416, 1.09629", \
            "0.0322243, 0.0370348, 0.0476829, 0.0711481, 0.123307, 0.240181, 0.503717, 1.09861", \
            "0.0356339, 0.040432, 0.0511434, 0.0747709, 0.127136, 0.244175, 0.507798, 1.10275", \
            "0.0428918, 0.0473562, 0.0578107, 0.0814753, 0.134014, 0.251257, 0.515014, 1.11005", \
            "0.0532332, 0.058977, 0.0706185, 0.0938696, 0.146392, 0.263782, 0.527697, 1.12284", \
            "0.0659887, 0.0733474, 0.0881926, 0.116113, 0.168737, 0.285984, 0.549979, 1.1452", \
            "0.0820075, 0.0913279, 0.110189, 0.14565, 0.208341, 0.325542, 0.589201, 1.18435", \
            "0.102528, 0.114354, 0.13798, 0.182672, 0.26215, 0.396411, 0.658645, 1.25312", \
            "0.129292, 0.144065, 0.173814, 0.229995, 0.32982, 0.499492, 0.782346, 1.37448", \
            "0.164438, 0.183068, 0.220525, 0.290997, 0.416495, 0.629934, 0.982947, 1.58949" \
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
            "0.0327431, 0.0387711, 0.0522823, 0.082636, 0.151015, 0.305408, 0.653834, 1.44138", \
            "0.0325478, 0.0386528, 0.0522481, 0.0826216, 0.151071, 0.305314, 0.653828, 1.44099", \
            "0.0319109, 0.0380628, 0.0520294, 0.0826159, 0.151074, 0.305428, 0.653822, 1.44148", \
            "0.0337733, 0.039171, 0.0519376, 0.0823322, 0.151064, 0.305445, 0.653837, 1.44147", \
            "0.0404257, 0.0455654, 0.0566041, 0.0837304, 0.150918, 0.305316, 0.653807, 1.44128", \
            "0.0485869, 0.0550206, 0.0685068, 0.0937825, 0.153796, 0.305319, 0.653827, 1.44091", \
            "0.0639817, 0.071073, 0.0858359, 0.115183, 0.171305, 0.308708, 0.653993, 1.44112", \
            "0.0888553, 0.0971635, 0.114189, 0.147433, 0.210792, 0.335007, 0.656175, 1.44155", \
            "0.127697, 0.137997, 0.158539, 0.197763, 0.270875, 0.405239, 0.69074, 1.44123", \
            "0.188631, 0.201483, 0.227237, 0.275298, 0.361805, 0.51787, 0.803941, 1.47718" \
          );
        }
      }
    }
  }
}
