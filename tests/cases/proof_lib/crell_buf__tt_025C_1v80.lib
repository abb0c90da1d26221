/* Written by Crell from its own ngspice runs; header from the kit's Liberty. */
library ("crell_buf__tt_025C_1v80") {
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
  lu_table_template ("crell_delay_template_10x9_270fF") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
    );
    index_2 ( \
      "0.0005, 0.001098, 0.00241, 0.005292, 0.01162, 0.02551, 0.05601, 0.123, 0.27" \
    );
  }
  cell ("crell_buf") {
    area : 1.9856;
    cell_leakage_power : 1.90085;
    leakage_power () {
      value : 2.69106;
      when : "!A";
    }
    leakage_power () {
      value : 1.11064;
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
      capacitance : 0.00140361;
      rise_capacitance : 0.00140494;
      fall_capacitance : 0.00140227;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("X") {
      direction : output;
      function : "A";
      max_capacitance : 0.208447;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("crell_delay_template_10x9_270fF") {
          index_1 ( \
            "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.001098, 0.00241, 0.005292, 0.01162, 0.02551, 0.05601, 0.123, 0.27" \
          );
          values ( \
            "0.0411036, 0.0446877, 0.0518214, 0.0663235, 0.0969862, 0.163417, 0.308832, 0.627882, 1.32794", \
            "0.0437528, 0.0473261, 0.0544452, 0.0689378, 0.0996173, 0.166068, 0.311483, 0.630486, 1.33057", \
            "0.0485473, 0.0521027, 0.0591809, 0.073645, 0.104342, 0.170835, 0.316265, 0.635395, 1.33537", \
            "0.0569845, 0.0605018, 0.0675253, 0.0819347, 0.112647, 0.179203, 0.324709, 0.643775, 1.34385", \
            "0.0694372, 0.0731027, 0.0802679, 0.0946898, 0.125356, 0.191946, 0.337495, 0.656686, 1.35679", \
            "0.0851796, 0.0891862, 0.0966966, 0.111325, 0.142108, 0.208686, 0.354289, 0.673517, 1.37377", \
            "0.104774, 0.109484, 0.117766, 0.132874, 0.163606, 0.230352, 0.375963, 0.695161, 1.39539", \
            "0.129019, 0.134759, 0.1446, 0.161015, 0.192078, 0.25865, 0.404515, 0.723789, 1.42407", \
            "0.158874, 0.165883, 0.178022, 0.197373, 0.230016, 0.296886, 0.442726, 0.762125, 1.46238", \
            "0.195594, 0.204013, 0.218952, 0.243018, 0.280201, 0.348573, 0.495585, 0.815508, 1.51555" \
          );
        }
        rise_transition ("crell_delay_template_10x9_270fF") {
          index_1 ( \
            "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.001098, 0.00241, 0.005292, 0.01162, 0.02551, 0.05601, 0.123, 0.27" \
          );
          values ( \
            "0.0139641, 0.0178583, 0.0266271, 0.046622, 0.0915839, 0.190889, 0.408869, 0.888032, 1.93925", \
            "0.0139646, 0.017862, 0.0266167, 0.0466228, 0.0915825, 0.190885, 0.408872, 0.88803, 1.93925", \
            "0.013979, 0.0178733, 0.0266398, 0.0466318, 0.0915662, 0.190886, 0.408942, 0.887841, 1.93802", \
            "0.0141597, 0.0180281, 0.0267472, 0.0466666, 0.0915862, 0.190826, 0.408897, 0.888057, 1.93799", \
            "0.015548, 0.0192158, 0.0275471, 0.0470015, 0.0916321, 0.190787, 0.408981, 0.887969, 1.93863", \
            "0.0180489, 0.021421, 0.0292056, 0.0480306, 0.0920346, 0.190981, 0.409005, 0.88798, 1.93875", \
            "0.0218765, 0.0252013, 0.0323359, 0.0497723, 0.0928002, 0.191378, 0.409038, 0.887615, 1.93915", \
            "0.0270528, 0.0308955, 0.0379129, 0.0537067, 0.094397, 0.191894, 0.409519, 0.887992, 1.93848", \
            "0.0337848, 0.0385674, 0.0467455, 0.0617137, 0.0989494, 0.193558, 0.410407, 0.888365, 1.93936", \
            "0.0425505, 0.0486465, 0.0589967, 0.0756129, 0.109663, 0.198876, 0.413324, 0.889858, 1.93952" \
          );
        }
        cell_fall ("crell_delay_template_10x9_270fF") {
          index_1 ( \
            "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.001098, 0.00241, 0.005292, 0.01162, 0.02551, 0.05601, 0.123, 0.27" \
          );
          values ( \
            "0.0481946, 0.0517162, 0.0582687, 0.0702635, 0.0933088, 0.141256, 0.245613, 0.474542, 0.976844", \
            "0.0507192, 0.0542329, 0.0607784, 0.0727762, 0.0958311, 0.143795, 0.248136, 0.477075, 0.979094", \
            "0.0554177, 0.0589182, 0.0654455, 0.0774508, 0.100531, 0.14851, 0.252882, 0.481736, 0.983845", \
            "0.0639174, 0.0673969, 0.0739168, 0.0859459, 0.109081, 0.157115, 0.261519, 0.490468, 0.992536", \
            "0.0772333, 0.0808795, 0.0875803, 0.0997772, 0.123041, 0.171145, 0.275577, 0.504552, 1.00679", \
            "0.0935495, 0.0975277, 0.104797, 0.117818, 0.141951, 0.190288, 0.294706, 0.523639, 1.02591", \
            "0.112283, 0.116778, 0.124849, 0.138825, 0.163871, 0.213122, 0.317895, 0.546773, 1.04896", \
            "0.132559, 0.137742, 0.146978, 0.162466, 0.188936, 0.238898, 0.344184, 0.573371, 1.07556", \
            "0.154072, 0.16004, 0.170697, 0.188425, 0.217169, 0.268619, 0.373916, 0.603639, 1.10583", \
            "0.176193, 0.183125, 0.195535, 0.216303, 0.249015, 0.303587, 0.410047, 0.639486, 1.14224" \
          );
        }
        fall_transition ("crell_delay_template_10x9_270fF") {
          index_1 ( \
            "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.001098, 0.00241, 0.005292, 0.01162, 0.02551, 0.05601, 0.123, 0.27" \
          );
          values ( \
            "0.0121639, 0.0150122, 0.0208225, 0.0330466, 0.0600357, 0.121202, 0.257733, 0.558603, 1.21864", \
            "0.0121669, 0.0150192, 0.0208327, 0.033051, 0.0600472, 0.121178, 0.257783, 0.558637, 1.21852", \
            "0.0121885, 0.0150474, 0.0208623, 0.0330732, 0.0600644, 0.121191, 0.257741, 0.558629, 1.21851", \
            "0.0122769, 0.0151409, 0.0209492, 0.0331269, 0.0600785, 0.121193, 0.257773, 0.558528, 1.21841", \
            "0.0134057, 0.0161933, 0.021811, 0.0336433, 0.0603041, 0.12124, 0.257791, 0.558572, 1.21866", \
            "0.0155156, 0.0184057, 0.0241511, 0.036026, 0.0620118, 0.121811, 0.257813, 0.558488, 1.21877", \
            "0.0187946, 0.0217868, 0.0275173, 0.039107, 0.0645897, 0.123805, 0.25861, 0.558647, 1.21877", \
            "0.0232175, 0.0264885, 0.0324859, 0.0438645, 0.0682869, 0.125867, 0.260122, 0.55952, 1.21853", \
            "0.0288642, 0.0325346, 0.0391635, 0.0508029, 0.0742266, 0.129319, 0.261431, 0.560808, 1.21943", \
            "0.0366454, 0.0408191, 0.048371, 0.0612744, 0.0844119, 0.136514, 0.264485, 0.561816, 1.22059" \
          );
        }
      }
    }
  }
}
