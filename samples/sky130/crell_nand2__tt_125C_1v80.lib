/* Written by Crell from its own ngspice runs; header from the kit's Liberty. */
library ("crell_nand2__tt_125C_1v80") {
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
  cell ("crell_nand2") {
    area : 2.409;
    cell_leakage_power : 25.8976;
    leakage_power () {
      value : 0.0375328;
      when : "!A&!B";
    }
    leakage_power () {
      value : 0.0616995;
      when : "!A&B";
    }
    leakage_power () {
      value : 0.0859781;
      when : "A&!B";
    }
    leakage_power () {
      value : 103.405;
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
      capacitance : 0.00220853;
      rise_capacitance : 0.00220863;
      fall_capacitance : 0.00220842;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : input;
      capacitance : 0.00216856;
      rise_capacitance : 0.00218723;
      fall_capacitance : 0.00214988;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "!(A&B)";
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
            "0.0183491, 0.0218397, 0.0294188, 0.0459212, 0.082497, 0.164511, 0.349432, 0.767069", \
            "0.0205936, 0.0240298, 0.0316007, 0.0481781, 0.0848554, 0.166935, 0.351895, 0.769478", \
            "0.0248209, 0.0282243, 0.0356648, 0.052212, 0.0889547, 0.17112, 0.356179, 0.773863", \
            "0.0293845, 0.0341626, 0.0431233, 0.0595675, 0.0962542, 0.178448, 0.363546, 0.781233", \
            "0.0341202, 0.0403504, 0.0521588, 0.0726476, 0.10935, 0.191416, 0.376514, 0.7942", \
            "0.038833, 0.0466899, 0.0618764, 0.0888264, 0.132889, 0.214491, 0.39933, 0.816896", \
            "0.0431643, 0.0529472, 0.0719106, 0.106427, 0.164398, 0.255805, 0.439709, 0.856685", \
            "0.0457894, 0.0579772, 0.0816671, 0.124798, 0.199236, 0.319189, 0.511576, 0.927086", \
            "0.0438803, 0.0591884, 0.0889418, 0.142776, 0.236168, 0.391354, 0.634501, 1.05197", \
            "0.0325291, 0.0515942, 0.0888268, 0.156604, 0.273384, 0.469155, 0.786907, 1.27378" \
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
            "0.0164024, 0.0211711, 0.0319589, 0.0563248, 0.111383, 0.235669, 0.516428, 1.15077", \
            "0.0164421, 0.021171, 0.031955, 0.0563306, 0.11134, 0.235704, 0.516557, 1.15093", \
            "0.0190871, 0.0228746, 0.0324197, 0.0563197, 0.111405, 0.235612, 0.516547, 1.15066", \
            "0.0260562, 0.0290621, 0.0368287, 0.0577204, 0.111396, 0.2357, 0.516272, 1.15079", \
            "0.0342944, 0.0391232, 0.0482946, 0.0656386, 0.11343, 0.235641, 0.516544, 1.15076", \
            "0.0458401, 0.0520946, 0.0640655, 0.0850602, 0.126027, 0.237368, 0.516512, 1.15067", \
            "0.0628171, 0.0705914, 0.0858157, 0.113162, 0.158325, 0.255191, 0.516892, 1.15028", \
            "0.0890433, 0.0984638, 0.117064, 0.151712, 0.210768, 0.306435, 0.537764, 1.15052", \
            "0.130134, 0.141639, 0.164439, 0.206945, 0.282025, 0.404839, 0.615068, 1.16741", \
            "0.195803, 0.209811, 0.237796, 0.290377, 0.383099, 0.540986, 0.790508, 1.27476" \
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
            "0.0243152, 0.028612, 0.0380665, 0.0588753, 0.105236, 0.209338, 0.444259, 0.974671", \
            "0.026119, 0.0304531, 0.0399986, 0.06095, 0.107454, 0.211652, 0.446615, 0.977108", \
            "0.0298749, 0.0341668, 0.0437187, 0.064773, 0.111434, 0.215766, 0.450807, 0.981279", \
            "0.036291, 0.0412337, 0.0508227, 0.0718129, 0.118564, 0.223021, 0.458167, 0.988706", \
            "0.0439765, 0.0503193, 0.0626129, 0.084822, 0.131386, 0.235875, 0.471097, 1.00166", \
            "0.0538372, 0.0617456, 0.077242, 0.105562, 0.154608, 0.258714, 0.493846, 1.02441", \
            "0.0667644, 0.0766438, 0.096032, 0.131551, 0.193077, 0.299574, 0.534024, 1.06432", \
            "0.0839503, 0.0963592, 0.120597, 0.164922, 0.242205, 0.37119, 0.605424, 1.13461", \
            "0.107529, 0.122964, 0.153316, 0.208671, 0.305155, 0.467523, 0.733013, 1.25897", \
            "0.140702, 0.159791, 0.197522, 0.266643, 0.387212, 0.589845, 0.925585, 1.48025" \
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
            "0.019752, 0.0252346, 0.037627, 0.0655343, 0.1286, 0.270954, 0.592569, 1.31878", \
            "0.019718, 0.0252223, 0.0376131, 0.0655575, 0.128647, 0.270954, 0.592505, 1.31865", \
            "0.020219, 0.0253278, 0.0375759, 0.0655288, 0.12865, 0.270999, 0.592562, 1.31884", \
            "0.0244136, 0.0286908, 0.0392325, 0.0655399, 0.128622, 0.270976, 0.592557, 1.31889", \
            "0.0312359, 0.0366368, 0.046784, 0.0696235, 0.12874, 0.270999, 0.592652, 1.31882", \
            "0.0414657, 0.0476767, 0.060088, 0.0833098, 0.135185, 0.27095, 0.592563, 1.31891", \
            "0.0580455, 0.0654182, 0.079864, 0.107261, 0.157907, 0.278735, 0.592333, 1.31907", \
            "0.0842943, 0.0933701, 0.110874, 0.143121, 0.202124, 0.313546, 0.598807, 1.319", \
            "0.125781, 0.13722, 0.159064, 0.198512, 0.268024, 0.393315, 0.647672, 1.32072", \
            "0.192386, 0.206618, 0.234341, 0.283979, 0.368864, 0.515807, 0.779875, 1.37816" \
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
            "0.0254744, 0.0289272, 0.036474, 0.0529955, 0.0896608, 0.171755, 0.356776, 0.77441", \
            "0.0276028, 0.0310756, 0.0386611, 0.0552389, 0.0919466, 0.174082, 0.359152, 0.776745", \
            "0.0316962, 0.0351444, 0.0427245, 0.0593219, 0.0960704, 0.178242, 0.363328, 0.78098", \
            "0.0388871, 0.0426975, 0.0502361, 0.0667371, 0.103447, 0.185602, 0.37071, 0.788318", \
            "0.0472826, 0.0522312, 0.062071, 0.080174, 0.116657, 0.198674, 0.383682, 0.801296", \
            "0.0565429, 0.0628672, 0.0756154, 0.0993834, 0.140331, 0.221887, 0.406582, 0.824081", \
            "0.0666919, 0.0745387, 0.0905624, 0.121126, 0.17482, 0.263282, 0.447124, 0.863989", \
            "0.0777533, 0.0873891, 0.107106, 0.145183, 0.214125, 0.328954, 0.519158, 0.934556", \
            "0.089027, 0.100922, 0.125201, 0.172007, 0.257783, 0.405899, 0.64331, 1.05967", \
            "0.0986028, 0.113399, 0.143485, 0.201233, 0.306624, 0.491714, 0.800335, 1.28165" \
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
            "0.0238657, 0.0285829, 0.0393067, 0.0636031, 0.118722, 0.243055, 0.523863, 1.15854", \
            "0.0238149, 0.0285489, 0.0393043, 0.0636191, 0.118727, 0.24309, 0.524076, 1.15815", \
            "0.0245924, 0.0289711, 0.0392654, 0.0636032, 0.118726, 0.243151, 0.52394, 1.15843", \
            "0.0294109, 0.0331091, 0.0420774, 0.0643208, 0.11868, 0.242987, 0.524109, 1.15871", \
            "0.0391997, 0.0435234, 0.0516358, 0.0706511, 0.120077, 0.243172, 0.523919, 1.15841", \
            "0.051776, 0.0574615, 0.0686131, 0.0884507, 0.13125, 0.244407, 0.523921, 1.15853", \
            "0.0689097, 0.0763202, 0.0909717, 0.117358, 0.161876, 0.260933, 0.524372, 1.15805", \
            "0.0933921, 0.102892, 0.121499, 0.155955, 0.214441, 0.310322, 0.543979, 1.15848", \
            "0.130224, 0.142049, 0.165513, 0.208831, 0.284782, 0.407584, 0.620027, 1.17439", \
            "0.187159, 0.202319, 0.231635, 0.285794, 0.381078, 0.540824, 0.792147, 1.28057" \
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
            "0.0309059, 0.0351647, 0.0445429, 0.0652639, 0.11156, 0.21563, 0.450534, 0.980977", \
            "0.0329416, 0.0372568, 0.0467486, 0.0676175, 0.114043, 0.218198, 0.453149, 0.983562", \
            "0.0363123, 0.0406472, 0.0502183, 0.0712452, 0.117842, 0.222119, 0.457125, 0.987572", \
            "0.041736, 0.0463477, 0.0559676, 0.0770666, 0.12384, 0.228281, 0.463404, 0.993914", \
            "0.0486309, 0.0540418, 0.0651276, 0.087181, 0.134055, 0.238684, 0.473941, 1.0046", \
            "0.0573087, 0.0640506, 0.0774053, 0.102948, 0.152059, 0.256812, 0.49222, 1.02297", \
            "0.0675705, 0.0763178, 0.0933273, 0.124486, 0.181001, 0.288717, 0.524215, 1.05502", \
            "0.0798952, 0.0911874, 0.113089, 0.152683, 0.221172, 0.342686, 0.580457, 1.1111", \
            "0.0962126, 0.110367, 0.138038, 0.188341, 0.274576, 0.419548, 0.678955, 1.20971", \
            "0.118226, 0.135851, 0.170437, 0.233743, 0.342855, 0.523534, 0.826937, 1.3829" \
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
            "0.0197797, 0.025252, 0.0376235, 0.0655296, 0.128617, 0.270998, 0.592639, 1.31879", \
            "0.0197896, 0.0252474, 0.0376284, 0.065524, 0.128597, 0.270935, 0.592458, 1.31891", \
            "0.0198982, 0.0253038, 0.0376294, 0.0655296, 0.128645, 0.270968, 0.592538, 1.31882", \
            "0.0218492, 0.0267565, 0.0383262, 0.065557, 0.128644, 0.270967, 0.592559, 1.31885", \
            "0.0271406, 0.032034, 0.0425402, 0.0677574, 0.128744, 0.270999, 0.592526, 1.3191", \
            "0.0362142, 0.0412825, 0.0523084, 0.0761281, 0.132647, 0.271046, 0.592577, 1.31909", \
            "0.0521802, 0.0576445, 0.0692598, 0.0938357, 0.146928, 0.276301, 0.592654, 1.31916", \
            "0.0786546, 0.0847329, 0.0976222, 0.124003, 0.178591, 0.298181, 0.597457, 1.31885", \
            "0.119469, 0.12683, 0.142229, 0.172827, 0.232036, 0.353182, 0.628058, 1.32133", \
            "0.180608, 0.189943, 0.209527, 0.247579, 0.317574, 0.448198, 0.71745, 1.35958" \
          );
        }
      }
    }
  }
}
