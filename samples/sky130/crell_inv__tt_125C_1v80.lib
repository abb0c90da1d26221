/* Written by Crell from its own ngspice runs; header from the kit's Liberty. */
library ("crell_inv__tt_125C_1v80") {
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
  lu_table_template ("crell_delay_template_10x9_260fF") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
    );
    index_2 ( \
      "0.0005, 0.001093, 0.002388, 0.005218, 0.0114, 0.02492, 0.05445, 0.119, 0.26" \
    );
  }
  cell ("crell_inv") {
    area : 1.2045;
    cell_leakage_power : 80.7294;
    leakage_power () {
      value : 0.0391319;
      when : "!A";
    }
    leakage_power () {
      value : 161.42;
      when : "A";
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
      capacitance : 0.00223513;
      rise_capacitance : 0.00223659;
      fall_capacitance : 0.00223366;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "!A";
      max_capacitance : 0.200367;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("crell_delay_template_10x9_260fF") {
          index_1 ( \
            "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.001093, 0.002388, 0.005218, 0.0114, 0.02492, 0.05445, 0.119, 0.26" \
          );
          values ( \
            "0.0139107, 0.0168371, 0.022997, 0.0359845, 0.0637578, 0.124024, 0.255387, 0.542349, 1.16918", \
            "0.0161642, 0.0189767, 0.0250552, 0.0380459, 0.0658917, 0.12623, 0.257627, 0.544603, 1.17135", \
            "0.0189726, 0.0226809, 0.0290408, 0.0418993, 0.0697336, 0.130112, 0.261537, 0.548595, 1.17538", \
            "0.0213718, 0.0262431, 0.0348804, 0.0490364, 0.0766806, 0.136995, 0.268467, 0.555481, 1.18232", \
            "0.0231886, 0.0293942, 0.0406555, 0.0594626, 0.0892968, 0.149344, 0.280667, 0.567671, 1.19443", \
            "0.0240723, 0.0316903, 0.0457895, 0.0701962, 0.109175, 0.171472, 0.302308, 0.589053, 1.21577", \
            "0.0229733, 0.0322773, 0.0495414, 0.0800227, 0.130728, 0.209245, 0.340889, 0.62685, 1.25303", \
            "0.0175517, 0.0290159, 0.0502416, 0.0876467, 0.151268, 0.253952, 0.409549, 0.693919, 1.31897", \
            "0.00356029, 0.0176863, 0.0439727, 0.089987, 0.168328, 0.298464, 0.502839, 0.813481, 1.43564", \
            "-0.0262246, -0.00899569, 0.0234152, 0.0804316, 0.176914, 0.33751, 0.599477, 1.00297, 1.64307" \
          );
        }
        rise_transition ("crell_delay_template_10x9_260fF") {
          index_1 ( \
            "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.001093, 0.002388, 0.005218, 0.0114, 0.02492, 0.05445, 0.119, 0.26" \
          );
          values ( \
            "0.0114258, 0.0154706, 0.0243505, 0.0437355, 0.0860493, 0.178588, 0.380554, 0.822591, 1.78607", \
            "0.0124796, 0.0159164, 0.0243353, 0.0436932, 0.0860481, 0.178603, 0.380632, 0.822491, 1.78776", \
            "0.016594, 0.0192195, 0.0261767, 0.0438697, 0.086058, 0.178586, 0.380687, 0.82237, 1.78764", \
            "0.0222231, 0.0261555, 0.0324003, 0.0474, 0.0862948, 0.178593, 0.380698, 0.822484, 1.78766", \
            "0.028765, 0.0340217, 0.0432471, 0.0579245, 0.091633, 0.178626, 0.380672, 0.822537, 1.7878", \
            "0.0379419, 0.0445448, 0.0566461, 0.0767597, 0.108734, 0.185612, 0.380747, 0.822317, 1.7877", \
            "0.0520256, 0.0598138, 0.0746814, 0.10082, 0.142504, 0.212053, 0.387141, 0.822457, 1.78778", \
            "0.0743952, 0.0835536, 0.10113, 0.133269, 0.187661, 0.271483, 0.42622, 0.826544, 1.7876", \
            "0.110516, 0.121248, 0.142171, 0.180576, 0.248013, 0.35807, 0.524123, 0.878117, 1.78776", \
            "0.170701, 0.182883, 0.20742, 0.253244, 0.333641, 0.472564, 0.691407, 1.0316, 1.84328" \
          );
        }
        cell_fall ("crell_delay_template_10x9_260fF") {
          index_1 ( \
            "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.001093, 0.002388, 0.005218, 0.0114, 0.02492, 0.05445, 0.119, 0.26" \
          );
          values ( \
            "0.0144573, 0.0170685, 0.0225213, 0.0339663, 0.0584159, 0.111502, 0.22718, 0.479796, 1.03195", \
            "0.01693, 0.0195156, 0.0249895, 0.0364992, 0.0610603, 0.11417, 0.229883, 0.482682, 1.03477", \
            "0.0209506, 0.0240567, 0.0295897, 0.041112, 0.0657331, 0.118921, 0.234675, 0.487494, 1.03939", \
            "0.0258397, 0.0299052, 0.0372089, 0.0494652, 0.0740376, 0.127313, 0.243105, 0.495874, 1.04793", \
            "0.0323144, 0.0375357, 0.0469792, 0.0629711, 0.0889622, 0.142061, 0.257859, 0.510603, 1.06252", \
            "0.0411016, 0.0477719, 0.059872, 0.0805143, 0.113802, 0.168342, 0.283863, 0.536529, 1.08824", \
            "0.0532997, 0.0618005, 0.0772684, 0.103697, 0.146648, 0.214145, 0.329824, 0.581978, 1.13345", \
            "0.0709369, 0.0816276, 0.101207, 0.134899, 0.189891, 0.277049, 0.411557, 0.662177, 1.21299", \
            "0.0974031, 0.110677, 0.135243, 0.177762, 0.248048, 0.359783, 0.533796, 0.804302, 1.35264", \
            "0.138693, 0.154865, 0.185217, 0.238551, 0.327379, 0.470248, 0.694137, 1.03909, 1.59925" \
          );
        }
        fall_transition ("crell_delay_template_10x9_260fF") {
          index_1 ( \
            "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.001093, 0.002388, 0.005218, 0.0114, 0.02492, 0.05445, 0.119, 0.26" \
          );
          values ( \
            "0.00812033, 0.0112196, 0.0179967, 0.0328199, 0.0652364, 0.136131, 0.290873, 0.629388, 1.36854", \
            "0.00840269, 0.011236, 0.0179982, 0.032825, 0.0652339, 0.136105, 0.290924, 0.629362, 1.36822", \
            "0.0110126, 0.0132083, 0.0188282, 0.032821, 0.0652367, 0.136103, 0.290922, 0.629267, 1.36851", \
            "0.0151747, 0.0180882, 0.0231981, 0.0349624, 0.0652441, 0.136116, 0.290912, 0.629371, 1.36867", \
            "0.0213633, 0.0250091, 0.0316034, 0.0428842, 0.0688016, 0.136112, 0.290901, 0.62939, 1.3686", \
            "0.031037, 0.0356235, 0.0438483, 0.0579683, 0.0819057, 0.140624, 0.290915, 0.62923, 1.36849", \
            "0.0462449, 0.0521023, 0.062496, 0.080072, 0.10931, 0.160955, 0.295191, 0.629337, 1.36852", \
            "0.0703896, 0.0779137, 0.0912493, 0.113551, 0.149818, 0.209468, 0.324454, 0.631597, 1.36847", \
            "0.109367, 0.118865, 0.136068, 0.164815, 0.210789, 0.28445, 0.405003, 0.669214, 1.36873", \
            "0.173754, 0.185347, 0.207097, 0.244287, 0.303598, 0.396445, 0.544957, 0.793236, 1.40845" \
          );
        }
      }
    }
  }
}
