/* Written by Crell from its own ngspice runs; header from the kit's Liberty. */
library ("crell_nand3_hvt_nCBA__tt_025C_1v80") {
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
  cell ("crell_nand3_hvt_nCBA") {
    area : 3.869;
    cell_leakage_power : 0.00108869;
    leakage_power () {
      value : 7.80364e-06;
      when : "!A&!B&!C";
    }
    leakage_power () {
      value : 1.21798e-05;
      when : "!A&!B&C";
    }
    leakage_power () {
      value : 1.24313e-05;
      when : "!A&B&!C";
    }
    leakage_power () {
      value : 6.49646e-05;
      when : "!A&B&C";
    }
    leakage_power () {
      value : 1.04597e-05;
      when : "A&!B&!C";
    }
    leakage_power () {
      value : 6.5283e-05;
      when : "A&!B&C";
    }
    leakage_power () {
      value : 0.000137082;
      when : "A&B&!C";
    }
    leakage_power () {
      value : 0.00839931;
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
      capacitance : 0.00202234;
      rise_capacitance : 0.00204832;
      fall_capacitance : 0.00199636;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : input;
      capacitance : 0.00202645;
      rise_capacitance : 0.00205052;
      fall_capacitance : 0.00200238;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("C") {
      direction : input;
      capacitance : 0.00258276;
      rise_capacitance : 0.00257879;
      fall_capacitance : 0.00258672;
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
            "0.0494105, 0.0538013, 0.0635084, 0.0848348, 0.131974, 0.236985, 0.47291, 1.00471", \
            "0.0524413, 0.056846, 0.0665734, 0.087931, 0.135096, 0.240125, 0.476062, 1.00785", \
            "0.0578805, 0.062308, 0.0720692, 0.0934729, 0.140688, 0.245754, 0.481722, 1.01353", \
            "0.0675896, 0.0720303, 0.0818247, 0.103283, 0.150565, 0.25569, 0.4917, 1.02353", \
            "0.0849451, 0.0893544, 0.0991339, 0.12061, 0.167938, 0.273129, 0.509189, 1.04104", \
            "0.113958, 0.11911, 0.129764, 0.151183, 0.198478, 0.303683, 0.539793, 1.07167", \
            "0.153421, 0.160345, 0.174632, 0.202201, 0.252142, 0.357235, 0.593282, 1.12517", \
            "0.205798, 0.215194, 0.234654, 0.272137, 0.338818, 0.451152, 0.686943, 1.21868", \
            "0.274454, 0.287189, 0.313654, 0.364905, 0.456121, 0.60546, 0.851016, 1.38226", \
            "0.364659, 0.381666, 0.417099, 0.486527, 0.611333, 0.815896, 1.13144, 1.66853" \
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
            "0.044446, 0.0502887, 0.0634492, 0.0930001, 0.159687, 0.309951, 0.649416, 1.41521", \
            "0.044444, 0.0502949, 0.0634599, 0.0930176, 0.159694, 0.309947, 0.649356, 1.41508", \
            "0.0444346, 0.050292, 0.0634592, 0.0930075, 0.159668, 0.310018, 0.649359, 1.41523", \
            "0.044229, 0.0501834, 0.0634274, 0.0930073, 0.159696, 0.310015, 0.649309, 1.41515", \
            "0.0470306, 0.0523333, 0.0645184, 0.0930574, 0.159687, 0.309986, 0.649378, 1.41521", \
            "0.0587281, 0.0631661, 0.0735611, 0.0986259, 0.1605, 0.310024, 0.649181, 1.41511", \
            "0.0802993, 0.0859767, 0.0975438, 0.119683, 0.172971, 0.311226, 0.649342, 1.41509", \
            "0.111998, 0.119565, 0.134681, 0.162877, 0.212954, 0.331956, 0.649843, 1.4151", \
            "0.156711, 0.16727, 0.18821, 0.226409, 0.291114, 0.40022, 0.676328, 1.41534", \
            "0.217626, 0.232414, 0.26191, 0.315748, 0.404369, 0.541719, 0.782967, 1.44032" \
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
            "0.0494435, 0.0540836, 0.0644334, 0.0875229, 0.139355, 0.256025, 0.51945, 1.1143", \
            "0.0519946, 0.056685, 0.0671164, 0.0903059, 0.142225, 0.258951, 0.522395, 1.11727", \
            "0.0561265, 0.0608627, 0.0713853, 0.0947035, 0.146746, 0.263562, 0.527054, 1.12196", \
            "0.0628304, 0.0675913, 0.078175, 0.101624, 0.15383, 0.270774, 0.534353, 1.12929", \
            "0.0736074, 0.078596, 0.0893264, 0.112854, 0.165226, 0.282349, 0.546055, 1.14106", \
            "0.0886376, 0.0942988, 0.106382, 0.131562, 0.184268, 0.301608, 0.565481, 1.16058", \
            "0.108319, 0.115379, 0.129972, 0.159029, 0.216535, 0.33468, 0.598824, 1.19414", \
            "0.130734, 0.140275, 0.159637, 0.196461, 0.264023, 0.391843, 0.65676, 1.25242", \
            "0.15179, 0.165089, 0.191851, 0.241768, 0.328579, 0.478117, 0.757581, 1.35387", \
            "0.164106, 0.182878, 0.220355, 0.289438, 0.40705, 0.59728, 0.918574, 1.53049" \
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
            "0.0336852, 0.0396211, 0.0530588, 0.0833563, 0.151786, 0.306033, 0.65458, 1.44212", \
            "0.033684, 0.0396272, 0.0530559, 0.0833496, 0.151777, 0.306115, 0.654849, 1.4423", \
            "0.0337117, 0.039634, 0.0530624, 0.0833678, 0.151748, 0.306086, 0.654742, 1.4422", \
            "0.0341009, 0.0398688, 0.0531365, 0.0833718, 0.151773, 0.306031, 0.654771, 1.44219", \
            "0.0370555, 0.0423677, 0.0548537, 0.0839527, 0.151809, 0.30612, 0.654849, 1.44221", \
            "0.0445338, 0.0497655, 0.0615421, 0.0884052, 0.153284, 0.306027, 0.654674, 1.44225", \
            "0.0582586, 0.0635704, 0.0754924, 0.101808, 0.161741, 0.308147, 0.654734, 1.44225", \
            "0.0814444, 0.0873401, 0.100149, 0.127462, 0.186417, 0.321977, 0.656333, 1.4422", \
            "0.117957, 0.12499, 0.139969, 0.170521, 0.232468, 0.363841, 0.675373, 1.44205", \
            "0.175019, 0.183413, 0.201446, 0.238231, 0.308671, 0.446185, 0.740512, 1.46411" \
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
            "0.0427635, 0.0469915, 0.0563958, 0.0772745, 0.123878, 0.228376, 0.463894, 0.995406", \
            "0.0457385, 0.0499995, 0.0594627, 0.0804182, 0.127101, 0.231655, 0.467211, 0.998728", \
            "0.0510239, 0.0553134, 0.0648375, 0.0858959, 0.132694, 0.237339, 0.472943, 1.00451", \
            "0.0605511, 0.0648509, 0.0744066, 0.095545, 0.142473, 0.247253, 0.482953, 1.01456", \
            "0.0777964, 0.0820264, 0.0915375, 0.112663, 0.159671, 0.264583, 0.500408, 1.03209", \
            "0.103713, 0.109381, 0.120943, 0.14306, 0.189989, 0.294963, 0.530903, 1.06264", \
            "0.138392, 0.146109, 0.161805, 0.191487, 0.243457, 0.348278, 0.58424, 1.11604", \
            "0.183976, 0.194537, 0.216066, 0.256697, 0.327068, 0.441982, 0.677651, 1.20945", \
            "0.243398, 0.257712, 0.287056, 0.342759, 0.439336, 0.593682, 0.841474, 1.37279", \
            "0.321601, 0.340576, 0.379757, 0.455114, 0.587356, 0.799178, 1.12034, 1.65882" \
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
            "0.0371356, 0.0429501, 0.0560596, 0.0856005, 0.152255, 0.302513, 0.641697, 1.4074", \
            "0.0371353, 0.0429468, 0.0560606, 0.085576, 0.152262, 0.302522, 0.641727, 1.40741", \
            "0.0371248, 0.042942, 0.0560606, 0.0856007, 0.152262, 0.302517, 0.641722, 1.40737", \
            "0.0373813, 0.0429849, 0.0560563, 0.0856019, 0.152251, 0.302525, 0.641705, 1.40749", \
            "0.0420472, 0.046925, 0.0584074, 0.0860011, 0.152273, 0.302515, 0.641698, 1.40744", \
            "0.0556771, 0.0602996, 0.0697195, 0.0934243, 0.153709, 0.302531, 0.64173, 1.40718", \
            "0.0770623, 0.0829673, 0.0948386, 0.117141, 0.168081, 0.304304, 0.641722, 1.40741", \
            "0.108064, 0.116089, 0.131829, 0.160753, 0.210831, 0.326644, 0.642216, 1.40725", \
            "0.151171, 0.162419, 0.184396, 0.223698, 0.289352, 0.397714, 0.670968, 1.40717", \
            "0.209811, 0.225406, 0.256547, 0.311938, 0.402124, 0.540605, 0.779853, 1.43272" \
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
            "0.0439834, 0.0486228, 0.058972, 0.0820612, 0.133893, 0.250563, 0.513981, 1.10883", \
            "0.0463535, 0.0510423, 0.0614727, 0.0846637, 0.13658, 0.253309, 0.516749, 1.11162", \
            "0.0506588, 0.055394, 0.0659159, 0.0892335, 0.141275, 0.258087, 0.521592, 1.11648", \
            "0.0582001, 0.0629626, 0.0735485, 0.0969972, 0.149202, 0.266146, 0.529719, 1.12466", \
            "0.0706921, 0.0759722, 0.086919, 0.1105, 0.162894, 0.280037, 0.54374, 1.13875", \
            "0.087458, 0.094066, 0.107557, 0.13395, 0.186814, 0.304252, 0.568176, 1.16331", \
            "0.107585, 0.116438, 0.134266, 0.167768, 0.228136, 0.346436, 0.610775, 1.20616", \
            "0.1293, 0.141386, 0.165584, 0.210447, 0.287965, 0.41978, 0.684982, 1.28088", \
            "0.149376, 0.165951, 0.198991, 0.259853, 0.363567, 0.531308, 0.813903, 1.41104", \
            "0.16283, 0.185347, 0.23012, 0.312419, 0.452193, 0.675163, 1.02461, 1.63721" \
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
            "0.0336826, 0.039623, 0.0530553, 0.0833636, 0.151788, 0.306062, 0.654638, 1.44224", \
            "0.0336836, 0.0396261, 0.0530511, 0.0833642, 0.151789, 0.30615, 0.654766, 1.44225", \
            "0.0337184, 0.0396397, 0.0530586, 0.0833677, 0.151762, 0.306035, 0.654833, 1.44223", \
            "0.0344842, 0.0400997, 0.053185, 0.0833731, 0.151808, 0.306088, 0.654778, 1.44222", \
            "0.0392804, 0.0441674, 0.0559367, 0.0842071, 0.151798, 0.306077, 0.654836, 1.44229", \
            "0.0502646, 0.0553765, 0.0663407, 0.0910683, 0.153602, 0.306144, 0.654838, 1.44224", \
            "0.0677324, 0.0735821, 0.0859004, 0.111212, 0.166279, 0.308153, 0.654818, 1.44229", \
            "0.0943683, 0.101345, 0.116126, 0.145372, 0.202265, 0.327571, 0.655635, 1.4423", \
            "0.133818, 0.142614, 0.161145, 0.197054, 0.26341, 0.388006, 0.680106, 1.44232", \
            "0.192056, 0.203179, 0.226369, 0.27188, 0.354643, 0.499493, 0.773541, 1.46514" \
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
            "0.0305494, 0.0350408, 0.044835, 0.0660773, 0.112867, 0.217618, 0.453308, 0.984424", \
            "0.0332575, 0.0377636, 0.0476435, 0.0690737, 0.116126, 0.220968, 0.456658, 0.989075", \
            "0.038364, 0.0428335, 0.052702, 0.0742669, 0.121648, 0.226626, 0.462357, 0.995071", \
            "0.0479041, 0.0522487, 0.0619674, 0.083542, 0.131079, 0.236432, 0.472306, 1.00463", \
            "0.0628401, 0.0683367, 0.0789712, 0.100262, 0.147804, 0.253518, 0.490051, 1.02157", \
            "0.082607, 0.0900521, 0.10448, 0.130188, 0.17762, 0.283371, 0.5198, 1.0531", \
            "0.108699, 0.118892, 0.138631, 0.173463, 0.230639, 0.336, 0.572655, 1.10525", \
            "0.143085, 0.156879, 0.183766, 0.231519, 0.309129, 0.429374, 0.666087, 1.19838", \
            "0.18931, 0.207579, 0.243529, 0.308256, 0.414522, 0.57729, 0.829067, 1.3619", \
            "0.253831, 0.277336, 0.324197, 0.410025, 0.554108, 0.77661, 1.106, 1.64671" \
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
            "0.0267653, 0.032533, 0.0455533, 0.0749753, 0.141483, 0.291517, 0.630589, 1.3966", \
            "0.0267707, 0.0325335, 0.0455414, 0.074971, 0.141465, 0.291516, 0.630626, 1.39635", \
            "0.0267663, 0.0325264, 0.0455551, 0.0749709, 0.141448, 0.29154, 0.630624, 1.39635", \
            "0.0288775, 0.0337759, 0.0457463, 0.0749541, 0.141476, 0.291528, 0.630684, 1.39644", \
            "0.0371342, 0.0409246, 0.0507177, 0.0763188, 0.14142, 0.291519, 0.630508, 1.39658", \
            "0.0513897, 0.0562097, 0.0658443, 0.0864326, 0.143909, 0.291542, 0.63068, 1.39635", \
            "0.0717691, 0.0781299, 0.0906241, 0.113422, 0.160886, 0.294, 0.630686, 1.39661", \
            "0.100013, 0.108985, 0.126093, 0.156227, 0.207105, 0.318368, 0.631412, 1.39659", \
            "0.138441, 0.150902, 0.174932, 0.216807, 0.284119, 0.393105, 0.661283, 1.39649", \
            "0.192206, 0.208641, 0.241335, 0.299826, 0.393706, 0.535427, 0.773338, 1.42342" \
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
            "0.0307815, 0.0354894, 0.0459422, 0.0691319, 0.121042, 0.237752, 0.501195, 1.09604", \
            "0.032535, 0.0373018, 0.0478635, 0.0711979, 0.12323, 0.24002, 0.503503, 1.09839", \
            "0.0360288, 0.0408069, 0.051455, 0.0749502, 0.127154, 0.244066, 0.507617, 1.10254", \
            "0.0432406, 0.0477042, 0.0581747, 0.0817641, 0.134148, 0.251227, 0.514885, 1.10985", \
            "0.0534291, 0.059219, 0.0708736, 0.0941566, 0.146602, 0.263838, 0.527624, 1.12267", \
            "0.0653844, 0.0729477, 0.0879857, 0.116123, 0.168856, 0.286067, 0.549954, 1.14508", \
            "0.078307, 0.0882451, 0.108033, 0.144473, 0.207914, 0.325417, 0.589116, 1.18424", \
            "0.0905657, 0.103549, 0.129597, 0.177305, 0.259499, 0.395408, 0.658176, 1.25287", \
            "0.0990869, 0.116053, 0.149876, 0.212506, 0.320089, 0.495141, 0.780503, 1.37352", \
            "0.098301, 0.120146, 0.164035, 0.245205, 0.385617, 0.614286, 0.97635, 1.58644" \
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
            "0.0334608, 0.0395, 0.0530108, 0.0833226, 0.151793, 0.30603, 0.654545, 1.44198", \
            "0.0332903, 0.0393817, 0.0529808, 0.0833508, 0.151761, 0.306033, 0.65477, 1.44224", \
            "0.0326576, 0.0388044, 0.052754, 0.08333, 0.151774, 0.306032, 0.654671, 1.44212", \
            "0.0344337, 0.0398448, 0.0526406, 0.0830536, 0.15176, 0.306011, 0.65476, 1.4417", \
            "0.041173, 0.0461524, 0.057262, 0.0844475, 0.151607, 0.30604, 0.654562, 1.4417", \
            "0.0497999, 0.0560795, 0.0694133, 0.0945235, 0.154533, 0.306081, 0.654638, 1.44168", \
            "0.0660117, 0.0731946, 0.0877389, 0.116611, 0.172247, 0.30951, 0.654665, 1.44224", \
            "0.0906609, 0.0996015, 0.117483, 0.15095, 0.213194, 0.336602, 0.656573, 1.44223", \
            "0.126214, 0.137847, 0.160774, 0.203041, 0.277021, 0.409166, 0.692169, 1.44215", \
            "0.178511, 0.193684, 0.223425, 0.277836, 0.371498, 0.528453, 0.808707, 1.47897" \
          );
        }
      }
    }
  }
}
