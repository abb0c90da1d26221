/* Written by Crell from its own ngspice runs; header from the kit's Liberty. */
library ("crell_xor2__tt_125C_1v80") {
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
  cell ("crell_xor2") {
    area : 6.3802;
    cell_leakage_power : 196.477;
    leakage_power () {
      value : 193.96;
      when : "!A&!B";
    }
    leakage_power () {
      value : 67.7938;
      when : "!A&B";
    }
    leakage_power () {
      value : 67.7938;
      when : "A&!B";
    }
    leakage_power () {
      value : 456.361;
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
      capacitance : 0.00368617;
      rise_capacitance : 0.00368892;
      fall_capacitance : 0.00368342;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : input;
      capacitance : 0.00364511;
      rise_capacitance : 0.00366534;
      fall_capacitance : 0.00362488;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("X") {
      direction : output;
      function : "!((!A&!B)|(A&B))";
      max_capacitance : 0.0942906;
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
            "0.0923781, 0.0982108, 0.111187, 0.140167, 0.205588, 0.35363, 0.688804, 1.4466", \
            "0.0945662, 0.100395, 0.113368, 0.142332, 0.207742, 0.355789, 0.691006, 1.44891", \
            "0.0986333, 0.104478, 0.117491, 0.146512, 0.211948, 0.360033, 0.695287, 1.45317", \
            "0.105677, 0.111595, 0.124751, 0.153977, 0.219578, 0.367715, 0.702993, 1.46098", \
            "0.116606, 0.122617, 0.135935, 0.165432, 0.231321, 0.379611, 0.71492, 1.4729", \
            "0.131157, 0.137286, 0.150882, 0.180692, 0.246929, 0.395427, 0.730821, 1.4888", \
            "0.150779, 0.157136, 0.171037, 0.201308, 0.267698, 0.416586, 0.75214, 1.51013", \
            "0.177455, 0.184087, 0.198328, 0.228989, 0.296389, 0.445387, 0.781244, 1.5393", \
            "0.21423, 0.221506, 0.236649, 0.268105, 0.335989, 0.486493, 0.822312, 1.58049", \
            "0.265637, 0.273895, 0.290888, 0.324632, 0.393716, 0.54528, 0.883401, 1.64113" \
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
            "0.059425, 0.0678097, 0.0868076, 0.130291, 0.229187, 0.452892, 0.958017, 2.09815", \
            "0.0593982, 0.0677935, 0.0868442, 0.130246, 0.229142, 0.452828, 0.957992, 2.09829", \
            "0.0593684, 0.067755, 0.0867915, 0.130222, 0.229137, 0.452911, 0.957989, 2.09831", \
            "0.059359, 0.0677048, 0.0867628, 0.13021, 0.229206, 0.452902, 0.958014, 2.09828", \
            "0.0596139, 0.0679277, 0.0868878, 0.130249, 0.229166, 0.452928, 0.957991, 2.09695", \
            "0.0579993, 0.0664112, 0.0856146, 0.129649, 0.22926, 0.452823, 0.958008, 2.09832", \
            "0.0558412, 0.0641311, 0.083229, 0.127341, 0.226982, 0.45246, 0.958028, 2.09823", \
            "0.0573992, 0.0651512, 0.0833396, 0.125803, 0.224868, 0.449658, 0.957394, 2.09832", \
            "0.0642613, 0.0713122, 0.0880316, 0.12847, 0.224784, 0.448161, 0.954443, 2.09685", \
            "0.0774528, 0.0840424, 0.0994633, 0.136877, 0.229583, 0.449828, 0.954254, 2.09488" \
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
            "0.0876931, 0.0921179, 0.102004, 0.124036, 0.173427, 0.284559, 0.535357, 1.10156", \
            "0.0899011, 0.0943322, 0.104214, 0.126243, 0.175615, 0.286722, 0.5375, 1.1037", \
            "0.0939991, 0.0984354, 0.108327, 0.130352, 0.179694, 0.290751, 0.541493, 1.1077", \
            "0.101045, 0.105506, 0.115445, 0.137493, 0.186817, 0.297793, 0.548497, 1.1146", \
            "0.111054, 0.115585, 0.125624, 0.147771, 0.197117, 0.308039, 0.558642, 1.12468", \
            "0.122815, 0.127375, 0.13748, 0.159981, 0.209441, 0.320296, 0.570757, 1.13673", \
            "0.135536, 0.140432, 0.15106, 0.173804, 0.222829, 0.333459, 0.583777, 1.14959", \
            "0.147724, 0.152856, 0.16392, 0.187413, 0.237755, 0.348021, 0.5973, 1.16294", \
            "0.158746, 0.164194, 0.175861, 0.200317, 0.251796, 0.363438, 0.612338, 1.17662", \
            "0.164143, 0.170077, 0.182719, 0.208946, 0.263068, 0.377474, 0.628337, 1.1912" \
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
            "0.0583609, 0.0643366, 0.0776995, 0.107572, 0.174928, 0.326721, 0.66889, 1.4406", \
            "0.0583415, 0.0643227, 0.0776975, 0.107587, 0.174916, 0.326713, 0.668811, 1.44045", \
            "0.0583437, 0.0643251, 0.0776919, 0.10758, 0.174911, 0.326721, 0.668849, 1.44053", \
            "0.0583994, 0.0643689, 0.0777206, 0.107586, 0.174927, 0.326713, 0.668704, 1.44061", \
            "0.0590674, 0.0648944, 0.0780861, 0.107775, 0.174965, 0.326696, 0.668678, 1.44058", \
            "0.0576546, 0.0636823, 0.0770482, 0.106954, 0.174751, 0.326722, 0.668629, 1.44051", \
            "0.0560925, 0.0620376, 0.075311, 0.105098, 0.172856, 0.325222, 0.6689, 1.44045", \
            "0.057921, 0.0638252, 0.0768454, 0.105772, 0.171474, 0.323352, 0.666827, 1.44063", \
            "0.0623389, 0.0682665, 0.0812174, 0.109753, 0.174242, 0.322858, 0.665022, 1.43855", \
            "0.0705309, 0.0765897, 0.0897438, 0.118369, 0.182333, 0.328504, 0.665532, 1.43666" \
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
            "0.0241649, 0.0292942, 0.043265, 0.0743885, 0.141184, 0.290541, 0.626539, 1.3848", \
            "0.0258203, 0.0308431, 0.0447253, 0.0760482, 0.143002, 0.292486, 0.628608, 1.38686", \
            "0.0293251, 0.034085, 0.04757, 0.0790081, 0.146069, 0.295709, 0.631934, 1.39023", \
            "0.0344135, 0.0401745, 0.0532304, 0.084434, 0.151426, 0.301151, 0.637429, 1.39584", \
            "0.0389836, 0.0463409, 0.0629085, 0.0946332, 0.161078, 0.310605, 0.646912, 1.40518", \
            "0.0427028, 0.0518998, 0.0726758, 0.111775, 0.178669, 0.327321, 0.663165, 1.42123", \
            "0.0448259, 0.0560631, 0.081367, 0.12998, 0.209534, 0.357606, 0.691887, 1.44919", \
            "0.0431834, 0.057076, 0.0877115, 0.146893, 0.24505, 0.413037, 0.744079, 1.49872", \
            "0.0330669, 0.0504861, 0.0881808, 0.16041, 0.278876, 0.48768, 0.839908, 1.58852", \
            "0.00598347, 0.0279099, 0.0747084, 0.164062, 0.307814, 0.561448, 0.994902, 1.75335" \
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
            "0.0420305, 0.0526164, 0.074691, 0.122236, 0.226048, 0.452857, 0.957982, 2.09824", \
            "0.0415756, 0.0522536, 0.0744444, 0.122083, 0.225909, 0.452916, 0.958058, 2.09796", \
            "0.042478, 0.0525318, 0.0739365, 0.121739, 0.225906, 0.452841, 0.957894, 2.09832", \
            "0.0475308, 0.0568238, 0.0765905, 0.121409, 0.225472, 0.452916, 0.95807, 2.09807", \
            "0.059824, 0.0676387, 0.0856739, 0.126782, 0.2248, 0.452797, 0.958045, 2.09818", \
            "0.0703139, 0.0829221, 0.105254, 0.142956, 0.232339, 0.452446, 0.958027, 2.09807", \
            "0.088292, 0.102662, 0.128543, 0.175161, 0.25843, 0.464529, 0.958048, 2.09798", \
            "0.118134, 0.13403, 0.163166, 0.21748, 0.313492, 0.50978, 0.963533, 2.09811", \
            "0.166861, 0.18459, 0.217105, 0.278383, 0.392225, 0.608281, 1.01976, 2.09818", \
            "0.245687, 0.265547, 0.302465, 0.371809, 0.503965, 0.754538, 1.17316, 2.15307" \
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
            "0.0286949, 0.0330543, 0.0428345, 0.0648681, 0.114388, 0.225549, 0.476357, 1.04247", \
            "0.0308445, 0.0352453, 0.0451234, 0.0673144, 0.11699, 0.228273, 0.479091, 1.04531", \
            "0.0349166, 0.0393095, 0.0492282, 0.071551, 0.121396, 0.23283, 0.483759, 1.05", \
            "0.0424958, 0.0468918, 0.0566966, 0.0790195, 0.128996, 0.240572, 0.491618, 1.05793", \
            "0.0525294, 0.0583009, 0.0699281, 0.0924867, 0.142396, 0.254045, 0.505161, 1.07154", \
            "0.0653855, 0.0727084, 0.0874433, 0.115531, 0.166406, 0.277802, 0.528881, 1.09527", \
            "0.0826292, 0.0919127, 0.110531, 0.146111, 0.208392, 0.320254, 0.570754, 1.13682", \
            "0.106436, 0.118288, 0.142017, 0.187108, 0.265912, 0.396584, 0.645306, 1.21029", \
            "0.140334, 0.155526, 0.185893, 0.243195, 0.343152, 0.508021, 0.778925, 1.34054", \
            "0.190738, 0.210092, 0.248834, 0.321524, 0.448678, 0.656724, 0.996173, 1.57241" \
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
            "0.0240515, 0.0298807, 0.0432199, 0.0733201, 0.140722, 0.2919, 0.633223, 1.40407", \
            "0.0240268, 0.0298699, 0.0432089, 0.0733299, 0.140687, 0.291887, 0.633246, 1.40412", \
            "0.0239328, 0.0297759, 0.0431788, 0.0733187, 0.140723, 0.291864, 0.633176, 1.40423", \
            "0.0266671, 0.0316449, 0.0437803, 0.0732619, 0.140698, 0.291905, 0.633142, 1.40402", \
            "0.0340305, 0.0393169, 0.0496585, 0.0757023, 0.140677, 0.291884, 0.633286, 1.4042", \
            "0.0445999, 0.0506838, 0.0633949, 0.0875588, 0.145146, 0.29186, 0.633223, 1.4042", \
            "0.0622199, 0.069461, 0.0843375, 0.112608, 0.165571, 0.296951, 0.633187, 1.40403", \
            "0.0908074, 0.099872, 0.118185, 0.151457, 0.211142, 0.327306, 0.636279, 1.40403", \
            "0.136895, 0.148627, 0.172003, 0.212965, 0.282654, 0.405736, 0.676696, 1.40432", \
            "0.21225, 0.227563, 0.25777, 0.309556, 0.394417, 0.536912, 0.799948, 1.44672" \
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
            "0.0943486, 0.100398, 0.113815, 0.143533, 0.209884, 0.358865, 0.694854, 1.45337", \
            "0.0967622, 0.102821, 0.11625, 0.14598, 0.212337, 0.361299, 0.697283, 1.45578", \
            "0.101149, 0.107222, 0.120679, 0.15044, 0.216821, 0.365762, 0.701757, 1.46024", \
            "0.108803, 0.114897, 0.128409, 0.158249, 0.2247, 0.373682, 0.709664, 1.46813", \
            "0.120478, 0.126598, 0.140158, 0.170086, 0.236642, 0.385688, 0.72169, 1.48013", \
            "0.135929, 0.14211, 0.155754, 0.185769, 0.252436, 0.401569, 0.737591, 1.49608", \
            "0.156984, 0.163175, 0.176822, 0.206822, 0.273543, 0.422788, 0.758932, 1.51741", \
            "0.185332, 0.191679, 0.205555, 0.235803, 0.302601, 0.451795, 0.787971, 1.54655", \
            "0.223968, 0.230719, 0.245185, 0.27602, 0.34336, 0.493036, 0.829087, 1.58761", \
            "0.277769, 0.285252, 0.301077, 0.333578, 0.401918, 0.552776, 0.889882, 1.6482" \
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
            "0.0594206, 0.0678234, 0.0869909, 0.130554, 0.229509, 0.452961, 0.957723, 2.09743", \
            "0.0594171, 0.0678345, 0.0869669, 0.130544, 0.229485, 0.452959, 0.95803, 2.09745", \
            "0.0594248, 0.067834, 0.0869852, 0.130558, 0.229468, 0.453036, 0.958025, 2.0982", \
            "0.0594373, 0.0678524, 0.0869993, 0.130522, 0.229448, 0.452986, 0.957971, 2.09828", \
            "0.059588, 0.0679551, 0.0870397, 0.130546, 0.229518, 0.452955, 0.958051, 2.09798", \
            "0.0599652, 0.0682746, 0.0872808, 0.130727, 0.229541, 0.453001, 0.958054, 2.09826", \
            "0.0609752, 0.0690415, 0.0876229, 0.130804, 0.229456, 0.452998, 0.958001, 2.09814", \
            "0.0644282, 0.0721661, 0.0901447, 0.132052, 0.229551, 0.452937, 0.957987, 2.09816", \
            "0.0717911, 0.0790114, 0.0959607, 0.136371, 0.232116, 0.45337, 0.958005, 2.09825", \
            "0.08483, 0.091615, 0.107512, 0.145592, 0.238268, 0.457365, 0.959748, 2.09799" \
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
            "0.0972855, 0.10177, 0.11177, 0.133969, 0.183557, 0.29485, 0.545742, 1.11197", \
            "0.0994709, 0.103958, 0.11396, 0.136157, 0.185735, 0.297011, 0.5479, 1.11414", \
            "0.103547, 0.108039, 0.118046, 0.140242, 0.189794, 0.301025, 0.551905, 1.11816", \
            "0.110604, 0.115129, 0.125172, 0.147393, 0.196929, 0.308112, 0.558951, 1.12513", \
            "0.12036, 0.124941, 0.135078, 0.157405, 0.206979, 0.318114, 0.568869, 1.13501", \
            "0.131152, 0.135762, 0.146185, 0.16878, 0.218519, 0.329658, 0.580371, 1.14647", \
            "0.143208, 0.148122, 0.158786, 0.181628, 0.230811, 0.341967, 0.592618, 1.15866", \
            "0.154456, 0.159576, 0.170655, 0.194265, 0.244863, 0.355396, 0.605166, 1.1712", \
            "0.164241, 0.169578, 0.181086, 0.205414, 0.256966, 0.368923, 0.618216, 1.18306", \
            "0.168153, 0.173818, 0.18595, 0.211365, 0.264475, 0.378101, 0.629127, 1.19254" \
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
            "0.0583173, 0.0643239, 0.0777329, 0.107663, 0.174971, 0.326685, 0.668614, 1.44034", \
            "0.0583153, 0.0643095, 0.0777389, 0.107673, 0.174976, 0.326703, 0.668615, 1.44014", \
            "0.0583146, 0.0643065, 0.0777372, 0.107668, 0.17498, 0.326714, 0.668771, 1.44041", \
            "0.0583231, 0.0643301, 0.0777525, 0.107669, 0.174994, 0.32671, 0.668879, 1.4406", \
            "0.0586471, 0.0646032, 0.0779557, 0.107796, 0.17502, 0.326712, 0.668611, 1.44039", \
            "0.0574181, 0.0634571, 0.0769264, 0.107099, 0.175125, 0.326726, 0.668695, 1.4404", \
            "0.0551888, 0.0612179, 0.0746569, 0.104871, 0.172642, 0.325272, 0.668919, 1.4404", \
            "0.0558356, 0.0617783, 0.074983, 0.104367, 0.170776, 0.322935, 0.666723, 1.44054", \
            "0.0584272, 0.0643092, 0.0773486, 0.10634, 0.171874, 0.321684, 0.66443, 1.43835", \
            "0.0639351, 0.0696899, 0.0825171, 0.111063, 0.175797, 0.323907, 0.663391, 1.43597" \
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
            "0.0353331, 0.0406452, 0.053138, 0.0825235, 0.149025, 0.298117, 0.6341, 1.39244", \
            "0.0368748, 0.0421778, 0.0546869, 0.0841228, 0.150698, 0.299861, 0.635904, 1.39425", \
            "0.040059, 0.0452857, 0.0577311, 0.0871501, 0.153795, 0.302997, 0.639087, 1.39748", \
            "0.0464408, 0.0514215, 0.0635772, 0.0927741, 0.159355, 0.308575, 0.644684, 1.40311", \
            "0.055063, 0.0611726, 0.0744912, 0.10317, 0.169363, 0.318336, 0.654327, 1.41263", \
            "0.0638767, 0.0714447, 0.0877707, 0.121409, 0.187333, 0.335415, 0.670851, 1.42893", \
            "0.0722618, 0.0814535, 0.101248, 0.142752, 0.21922, 0.366182, 0.699912, 1.45695", \
            "0.0796079, 0.090638, 0.114211, 0.164199, 0.258485, 0.422223, 0.752583, 1.50678", \
            "0.0839423, 0.0973493, 0.125743, 0.185118, 0.298482, 0.501036, 0.849381, 1.59709", \
            "0.0807455, 0.0973016, 0.13236, 0.203976, 0.3384, 0.58287, 1.00805, 1.76308" \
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
            "0.0481436, 0.0577408, 0.0790624, 0.126242, 0.228397, 0.452776, 0.957749, 2.09829", \
            "0.0478248, 0.057455, 0.0788508, 0.126107, 0.228476, 0.45288, 0.957706, 2.09827", \
            "0.0474346, 0.0568743, 0.0783903, 0.125812, 0.228391, 0.452615, 0.957906, 2.09802", \
            "0.0504011, 0.0591975, 0.0792139, 0.125205, 0.228326, 0.45288, 0.957991, 2.09825", \
            "0.0598991, 0.0678671, 0.0862338, 0.128759, 0.227765, 0.452854, 0.957986, 2.09793", \
            "0.0728774, 0.083243, 0.103494, 0.142633, 0.233812, 0.452761, 0.957979, 2.0982", \
            "0.0899972, 0.101927, 0.126387, 0.172804, 0.257994, 0.458438, 0.957913, 2.09802", \
            "0.115693, 0.129462, 0.157975, 0.212992, 0.311018, 0.494944, 0.960582, 2.09826", \
            "0.155749, 0.171755, 0.204818, 0.269068, 0.38675, 0.584176, 1.00824, 2.09817", \
            "0.219388, 0.238752, 0.277756, 0.352138, 0.489996, 0.730828, 1.14995, 2.14547" \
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
            "0.0371239, 0.0416545, 0.0516302, 0.0737175, 0.123158, 0.23427, 0.485025, 1.0511", \
            "0.0395133, 0.0441161, 0.0542289, 0.076482, 0.126073, 0.23729, 0.488066, 1.0542", \
            "0.043254, 0.0479097, 0.058147, 0.08061, 0.130405, 0.241769, 0.49267, 1.05888", \
            "0.0494139, 0.0540823, 0.0643623, 0.0869715, 0.137006, 0.24857, 0.499588, 1.06589", \
            "0.0582975, 0.0636654, 0.0748979, 0.0977678, 0.147969, 0.259759, 0.510958, 1.07733", \
            "0.0704249, 0.0768534, 0.089951, 0.115845, 0.167147, 0.279106, 0.530449, 1.09694", \
            "0.0863731, 0.094593, 0.110991, 0.141928, 0.199804, 0.313263, 0.56468, 1.13119", \
            "0.106886, 0.117656, 0.138982, 0.178353, 0.247793, 0.373165, 0.625207, 1.19152", \
            "0.134412, 0.148394, 0.176133, 0.227193, 0.315329, 0.463593, 0.732463, 1.2978", \
            "0.173817, 0.191665, 0.227237, 0.293073, 0.406721, 0.592199, 0.903812, 1.4855" \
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
            "0.025345, 0.0311084, 0.0441887, 0.0738053, 0.140761, 0.29187, 0.633193, 1.40416", \
            "0.0253385, 0.0310995, 0.0441882, 0.0738064, 0.140734, 0.291875, 0.632944, 1.40418", \
            "0.0253827, 0.0311264, 0.0441889, 0.073804, 0.140764, 0.291788, 0.633165, 1.40397", \
            "0.026636, 0.0319784, 0.0444386, 0.0738063, 0.140762, 0.291847, 0.633144, 1.40421", \
            "0.0316992, 0.0364966, 0.0477038, 0.0751678, 0.140782, 0.291813, 0.63319, 1.40405", \
            "0.0407052, 0.0457883, 0.0570744, 0.0820261, 0.14349, 0.291893, 0.633275, 1.40422", \
            "0.0567495, 0.0622019, 0.0740616, 0.099478, 0.155574, 0.295317, 0.633215, 1.40399", \
            "0.0833888, 0.0897331, 0.103243, 0.130626, 0.186939, 0.314124, 0.636217, 1.40409", \
            "0.125959, 0.133791, 0.15019, 0.182252, 0.242882, 0.367195, 0.661722, 1.40503", \
            "0.192237, 0.202506, 0.223523, 0.263616, 0.334716, 0.466301, 0.743603, 1.43498" \
          );
        }
      }
    }
  }
}
