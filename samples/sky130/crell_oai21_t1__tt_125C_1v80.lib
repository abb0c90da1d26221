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
    cell_leakage_power : 30.1314;
    leakage_power () {
      value : 0.0677898;
      when : "!A&!B&!C";
    }
    leakage_power () {
      value : 0.119903;
      when : "!A&!B&C";
    }
    leakage_power () {
      value : 0.119903;
      when : "!A&B&!C";
    }
    leakage_power () {
      value : 0.120622;
      when : "!A&B&C";
    }
    leakage_power () {
      value : 0.123399;
      when : "A&!B&!C";
    }
    leakage_power () {
      value : 81.8533;
      when : "A&!B&C";
    }
    leakage_power () {
      value : 103.316;
      when : "A&B&!C";
    }
    leakage_power () {
      value : 55.3302;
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
      capacitance : 0.00218175;
      rise_capacitance : 0.00219264;
      fall_capacitance : 0.00217086;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : input;
      capacitance : 0.00222273;
      rise_capacitance : 0.00222234;
      fall_capacitance : 0.00222311;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("C") {
      direction : input;
      capacitance : 0.0022095;
      rise_capacitance : 0.00220927;
      fall_capacitance : 0.00220974;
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
            "0.0315301, 0.0349742, 0.0425751, 0.0592912, 0.0963523, 0.179157, 0.365351, 0.784157", \
            "0.0336774, 0.0371399, 0.0447719, 0.0615328, 0.0986332, 0.181464, 0.367673, 0.786485", \
            "0.0377173, 0.0411788, 0.0488213, 0.0656046, 0.102743, 0.185605, 0.371833, 0.790654", \
            "0.0453987, 0.0487275, 0.0562668, 0.0729976, 0.110107, 0.192968, 0.3792, 0.798015", \
            "0.0562153, 0.0605317, 0.0693627, 0.0863895, 0.123304, 0.206037, 0.392204, 0.811007", \
            "0.0685945, 0.0741495, 0.0856038, 0.107614, 0.146954, 0.229245, 0.415113, 0.83373", \
            "0.0825566, 0.0895173, 0.104042, 0.132465, 0.183653, 0.270623, 0.455646, 0.873725", \
            "0.098505, 0.10702, 0.124917, 0.160521, 0.226448, 0.338206, 0.527676, 0.944291", \
            "0.116667, 0.127021, 0.148825, 0.192433, 0.274687, 0.419028, 0.652938, 1.06935", \
            "0.136627, 0.149174, 0.175691, 0.228856, 0.329496, 0.510039, 0.813966, 1.29142" \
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
            "0.0442589, 0.0491391, 0.0601777, 0.0849293, 0.140317, 0.26479, 0.545726, 1.1798", \
            "0.0442667, 0.0491679, 0.0602194, 0.0849662, 0.14034, 0.264801, 0.54573, 1.1798", \
            "0.0444541, 0.0491884, 0.0602253, 0.0850209, 0.140376, 0.264819, 0.545737, 1.1798", \
            "0.0481673, 0.052334, 0.0621321, 0.0853788, 0.140436, 0.264848, 0.545747, 1.17981", \
            "0.0585366, 0.0620837, 0.0705082, 0.0908645, 0.141431, 0.264893, 0.545765, 1.17981", \
            "0.0779887, 0.0819311, 0.0902756, 0.10754, 0.151645, 0.26587, 0.54579, 1.17982", \
            "0.103596, 0.108736, 0.119549, 0.140865, 0.181105, 0.281348, 0.545914, 1.17982", \
            "0.138585, 0.145115, 0.159005, 0.186802, 0.237862, 0.329859, 0.564652, 1.17983", \
            "0.188445, 0.196489, 0.21375, 0.248974, 0.315527, 0.429563, 0.639151, 1.19489", \
            "0.262524, 0.272358, 0.293488, 0.336866, 0.420725, 0.569723, 0.811699, 1.29929" \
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
            "0.0488826, 0.0533913, 0.0632413, 0.0846485, 0.131672, 0.236307, 0.471538, 1.00206", \
            "0.0512426, 0.055774, 0.0656712, 0.0871553, 0.134265, 0.238966, 0.474235, 1.00477", \
            "0.0551033, 0.0596542, 0.069596, 0.091166, 0.138389, 0.243187, 0.478519, 1.00909", \
            "0.0612465, 0.0657907, 0.0757503, 0.0973915, 0.144742, 0.249673, 0.485099, 1.01572", \
            "0.0713961, 0.0761292, 0.0860919, 0.107695, 0.155151, 0.260239, 0.495797, 1.0265", \
            "0.0851832, 0.0905685, 0.101965, 0.125359, 0.173168, 0.278397, 0.51411, 1.04492", \
            "0.1033, 0.109838, 0.123459, 0.150651, 0.203821, 0.310219, 0.546052, 1.07696", \
            "0.125728, 0.134008, 0.151173, 0.184783, 0.247572, 0.365148, 0.602131, 1.13303", \
            "0.153374, 0.163883, 0.185712, 0.228382, 0.306619, 0.445128, 0.700602, 1.23141", \
            "0.18887, 0.20202, 0.229458, 0.283391, 0.382471, 0.554206, 0.851156, 1.40417" \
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
            "0.0381204, 0.0436224, 0.0560265, 0.0839683, 0.147084, 0.289507, 0.611165, 1.33732", \
            "0.0381129, 0.0436195, 0.0560256, 0.0839687, 0.147085, 0.289507, 0.611165, 1.33732", \
            "0.0380788, 0.0435993, 0.0560179, 0.0839726, 0.147087, 0.289509, 0.611166, 1.33732", \
            "0.0381176, 0.0435474, 0.055963, 0.0839565, 0.147094, 0.289511, 0.611168, 1.33732", \
            "0.0410185, 0.0460617, 0.0577094, 0.084573, 0.14708, 0.289511, 0.611168, 1.33732", \
            "0.0496732, 0.0546332, 0.0656304, 0.0900397, 0.149252, 0.289509, 0.611167, 1.33732", \
            "0.0649826, 0.070215, 0.0816397, 0.106356, 0.160502, 0.293193, 0.611167, 1.33732", \
            "0.0914145, 0.0972294, 0.10969, 0.135752, 0.190693, 0.3122, 0.615099, 1.33732", \
            "0.134204, 0.141082, 0.155599, 0.18501, 0.243647, 0.365111, 0.642957, 1.33939", \
            "0.200121, 0.208774, 0.226838, 0.262537, 0.330157, 0.459769, 0.729278, 1.37474" \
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
            "0.0376464, 0.0446338, 0.0599753, 0.0936484, 0.16852, 0.336433, 0.715158, 1.57019", \
            "0.0387892, 0.0457932, 0.0612398, 0.0951318, 0.170232, 0.338313, 0.717133, 1.57221", \
            "0.0415711, 0.0484656, 0.0638568, 0.0978493, 0.173179, 0.341469, 0.720423, 1.57557", \
            "0.0477347, 0.0542839, 0.0693348, 0.103138, 0.178529, 0.347006, 0.726117, 1.58135", \
            "0.0564915, 0.0645272, 0.0804591, 0.11354, 0.188531, 0.356955, 0.736152, 1.59148", \
            "0.0663371, 0.0762835, 0.0962118, 0.133556, 0.207409, 0.375081, 0.753993, 1.60923", \
            "0.0780177, 0.0900038, 0.114379, 0.160708, 0.242808, 0.408511, 0.786094, 1.64069", \
            "0.0925233, 0.106851, 0.135994, 0.192302, 0.294457, 0.470335, 0.84451, 1.69687", \
            "0.11008, 0.127517, 0.162661, 0.230047, 0.354442, 0.57133, 0.951537, 1.79821", \
            "0.130156, 0.151668, 0.194812, 0.276479, 0.425575, 0.691488, 1.14246, 1.98262" \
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
            "0.0462909, 0.0558882, 0.0774803, 0.126063, 0.23571, 0.483052, 1.04184, 2.30387", \
            "0.0461655, 0.0558156, 0.0774579, 0.126061, 0.23571, 0.483053, 1.04184, 2.30387", \
            "0.0457424, 0.0555458, 0.0773716, 0.126056, 0.235711, 0.483053, 1.04184, 2.30387", \
            "0.0486943, 0.0571891, 0.0774097, 0.12599, 0.235714, 0.483053, 1.04184, 2.30387", \
            "0.0581537, 0.0654658, 0.0832585, 0.127239, 0.2357, 0.483054, 1.04184, 2.30387", \
            "0.0708729, 0.080995, 0.0994248, 0.138514, 0.23772, 0.483054, 1.04184, 2.30387", \
            "0.0867169, 0.0984281, 0.122257, 0.166727, 0.255973, 0.484423, 1.04184, 2.30387", \
            "0.111851, 0.125025, 0.152551, 0.206443, 0.303129, 0.509991, 1.0418, 2.30387", \
            "0.152263, 0.16716, 0.19824, 0.260645, 0.378258, 0.586271, 1.07011, 2.30387", \
            "0.216748, 0.234152, 0.270051, 0.341188, 0.478726, 0.728419, 1.18655, 2.32334" \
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
            "0.0278631, 0.032103, 0.0414812, 0.0622346, 0.108575, 0.212663, 0.447533, 0.977842", \
            "0.0299655, 0.0342547, 0.0437296, 0.0646133, 0.111082, 0.215257, 0.450174, 0.980507", \
            "0.0338363, 0.0381319, 0.0476683, 0.0686799, 0.115297, 0.21959, 0.454577, 0.984945", \
            "0.0409235, 0.0453664, 0.0547837, 0.0758417, 0.12259, 0.227016, 0.462093, 0.992509", \
            "0.0496889, 0.0555586, 0.0671448, 0.0887396, 0.135468, 0.23998, 0.475143, 1.00561", \
            "0.0600321, 0.0675569, 0.0824807, 0.109975, 0.158478, 0.26282, 0.497959, 1.02843", \
            "0.0723476, 0.081953, 0.100979, 0.136137, 0.197061, 0.303401, 0.538102, 1.06838", \
            "0.0866527, 0.0989383, 0.123235, 0.168019, 0.24575, 0.37454, 0.609171, 1.1386", \
            "0.102571, 0.118237, 0.149244, 0.206398, 0.305385, 0.469701, 0.735675, 1.26254", \
            "0.119298, 0.13911, 0.178451, 0.251221, 0.377496, 0.586647, 0.926086, 1.48238" \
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
            "0.0243377, 0.0298273, 0.0422106, 0.0701236, 0.133165, 0.275396, 0.596736, 1.32249", \
            "0.0242985, 0.0298045, 0.0422045, 0.0701233, 0.133165, 0.275397, 0.596736, 1.32249", \
            "0.0242512, 0.0296602, 0.0421636, 0.0701279, 0.133169, 0.275398, 0.596737, 1.32249", \
            "0.0272553, 0.0318606, 0.0429744, 0.0700462, 0.133172, 0.275402, 0.596739, 1.32249", \
            "0.0347387, 0.0397897, 0.0493795, 0.0730227, 0.133113, 0.275401, 0.596738, 1.32249", \
            "0.0456076, 0.0514189, 0.0632295, 0.0857676, 0.138557, 0.275395, 0.596738, 1.32249", \
            "0.0634017, 0.0702824, 0.0840405, 0.110557, 0.160481, 0.282211, 0.596738, 1.32249", \
            "0.0914797, 0.100052, 0.116844, 0.148124, 0.205741, 0.316394, 0.602184, 1.32249", \
            "0.135316, 0.146329, 0.167671, 0.206321, 0.274458, 0.397218, 0.650019, 1.3237", \
            "0.204205, 0.218478, 0.246154, 0.295685, 0.379899, 0.52435, 0.784293, 1.38048" \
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
            "0.0511168, 0.0579995, 0.0731912, 0.106756, 0.181635, 0.349669, 0.728573, 1.58378", \
            "0.0529523, 0.0599116, 0.0752536, 0.109028, 0.184101, 0.352272, 0.731254, 1.5865", \
            "0.0559057, 0.0628938, 0.0783421, 0.112338, 0.187675, 0.356055, 0.73517, 1.59049", \
            "0.0607255, 0.0676702, 0.0830858, 0.117198, 0.192816, 0.361477, 0.740787, 1.5962", \
            "0.0673064, 0.0751864, 0.0911211, 0.12511, 0.200835, 0.369788, 0.749352, 1.60494", \
            "0.073845, 0.0829802, 0.10184, 0.139229, 0.214784, 0.383783, 0.763567, 1.61933", \
            "0.0816852, 0.0924404, 0.114488, 0.157753, 0.240359, 0.408837, 0.788442, 1.64424", \
            "0.0920849, 0.104843, 0.13079, 0.181205, 0.276466, 0.454658, 0.833085, 1.68823", \
            "0.104358, 0.119904, 0.151268, 0.211163, 0.322216, 0.526783, 0.913967, 1.76683", \
            "0.115246, 0.134578, 0.173472, 0.246906, 0.379557, 0.618026, 1.0535, 1.90831" \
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
            "0.0465294, 0.0560298, 0.0775271, 0.126067, 0.23571, 0.483052, 1.04184, 2.30387", \
            "0.0465474, 0.0560405, 0.0775305, 0.126068, 0.23571, 0.483052, 1.04184, 2.30387", \
            "0.0466401, 0.0560933, 0.0775467, 0.126071, 0.235712, 0.483053, 1.04184, 2.30387", \
            "0.0478231, 0.05675, 0.0777321, 0.126084, 0.235714, 0.483055, 1.04184, 2.30387", \
            "0.0545273, 0.0624169, 0.0814342, 0.127009, 0.235717, 0.483055, 1.04184, 2.30387", \
            "0.068496, 0.0764826, 0.0934644, 0.134865, 0.237586, 0.483054, 1.04184, 2.30387", \
            "0.0875626, 0.0962056, 0.115289, 0.156343, 0.250298, 0.484796, 1.04184, 2.30387", \
            "0.115352, 0.124735, 0.145681, 0.190871, 0.285022, 0.502862, 1.04223, 2.30387", \
            "0.157118, 0.167413, 0.19039, 0.240239, 0.344389, 0.556506, 1.06387, 2.30387", \
            "0.220971, 0.232719, 0.258762, 0.314331, 0.429609, 0.662486, 1.14339, 2.32187" \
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
            "0.0396018, 0.044033, 0.0537563, 0.0750065, 0.121892, 0.226436, 0.461617, 0.992111", \
            "0.0415852, 0.0460368, 0.0557916, 0.0770809, 0.124001, 0.228568, 0.463762, 0.99426", \
            "0.0453649, 0.0498415, 0.0596401, 0.0809884, 0.127967, 0.232576, 0.467795, 0.998305", \
            "0.0524712, 0.0569344, 0.0667495, 0.0881441, 0.135183, 0.239843, 0.475094, 1.00562", \
            "0.0651843, 0.0700177, 0.0798632, 0.101109, 0.148129, 0.252798, 0.488061, 1.0186", \
            "0.081166, 0.0873077, 0.0999385, 0.124269, 0.171276, 0.275747, 0.510906, 1.04139", \
            "0.100791, 0.108528, 0.124502, 0.155518, 0.211805, 0.316524, 0.551176, 1.08138", \
            "0.125293, 0.134998, 0.155076, 0.194199, 0.265751, 0.388835, 0.622479, 1.15173", \
            "0.156251, 0.168394, 0.193565, 0.242747, 0.332927, 0.489276, 0.749373, 1.27592", \
            "0.19612, 0.21124, 0.242661, 0.304255, 0.417588, 0.614558, 0.944581, 1.49624" \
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
            "0.0382638, 0.0437318, 0.0560878, 0.0839862, 0.147086, 0.289507, 0.611165, 1.33732", \
            "0.0382477, 0.0437224, 0.0560861, 0.0839872, 0.147086, 0.289507, 0.611165, 1.33732", \
            "0.0380288, 0.0436206, 0.0560683, 0.0839947, 0.14709, 0.289509, 0.611166, 1.33732", \
            "0.0387828, 0.0439686, 0.0559574, 0.0839655, 0.147097, 0.289512, 0.611167, 1.33732", \
            "0.0450515, 0.0495535, 0.0600993, 0.0854092, 0.147078, 0.289512, 0.611168, 1.33732", \
            "0.057422, 0.0627207, 0.0737238, 0.0958747, 0.150971, 0.289516, 0.611168, 1.33732", \
            "0.0763242, 0.0826067, 0.0955162, 0.120915, 0.170703, 0.295147, 0.611168, 1.33732", \
            "0.105847, 0.113569, 0.12918, 0.159259, 0.215738, 0.327249, 0.615913, 1.33732", \
            "0.151521, 0.1614, 0.18106, 0.217877, 0.284834, 0.406744, 0.661902, 1.33832", \
            "0.222364, 0.235428, 0.26109, 0.308003, 0.389933, 0.533719, 0.793567, 1.39353" \
          );
        }
      }
    }
  }
}
