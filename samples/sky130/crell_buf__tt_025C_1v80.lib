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
      capacitance : 0.00140392;
      rise_capacitance : 0.00140507;
      fall_capacitance : 0.00140278;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("X") {
      direction : output;
      function : "A";
      max_capacitance : 0.15;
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
            "0.0411036, 0.0448625, 0.0525537, 0.0686262, 0.103699, 0.181986, 0.358344, 0.756518", \
            "0.0437528, 0.0475011, 0.055182, 0.0712525, 0.106335, 0.184636, 0.360977, 0.759216", \
            "0.0485473, 0.0522789, 0.0599127, 0.0759598, 0.111072, 0.189414, 0.365785, 0.764026", \
            "0.0569845, 0.0606762, 0.0682482, 0.0842458, 0.119386, 0.197793, 0.374213, 0.772486", \
            "0.0694372, 0.0732821, 0.0810001, 0.096992, 0.132087, 0.210539, 0.387088, 0.785201", \
            "0.0851796, 0.0893798, 0.0974456, 0.113639, 0.148842, 0.227267, 0.403877, 0.802174", \
            "0.104774, 0.109704, 0.118567, 0.135196, 0.17035, 0.248969, 0.425527, 0.823873", \
            "0.129019, 0.135028, 0.145518, 0.163428, 0.198802, 0.277283, 0.454044, 0.852406", \
            "0.158874, 0.16622, 0.179139, 0.200054, 0.236817, 0.315506, 0.492389, 0.890653", \
            "0.195594, 0.204418, 0.220358, 0.246321, 0.287363, 0.367404, 0.545406, 0.944219" \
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
            "0.0139641, 0.0180536, 0.0275878, 0.0499325, 0.101541, 0.218689, 0.483372, 1.08104", \
            "0.0139646, 0.0180616, 0.0275917, 0.0499204, 0.101581, 0.218684, 0.483385, 1.0807", \
            "0.013979, 0.0180859, 0.0275923, 0.0499288, 0.101582, 0.218678, 0.483383, 1.08069", \
            "0.0141597, 0.0182334, 0.0276951, 0.0499669, 0.101581, 0.218668, 0.483348, 1.08078", \
            "0.015548, 0.0194181, 0.0284681, 0.0502709, 0.101581, 0.218616, 0.483327, 1.08109", \
            "0.0180489, 0.0215956, 0.0300715, 0.0512414, 0.101995, 0.218718, 0.483295, 1.08078", \
            "0.0218765, 0.0253448, 0.0331047, 0.0528122, 0.102635, 0.219126, 0.483458, 1.08085", \
            "0.0270528, 0.0310741, 0.0386316, 0.0564771, 0.103956, 0.219629, 0.483711, 1.08104", \
            "0.0337848, 0.038788, 0.0474713, 0.0641863, 0.107967, 0.220971, 0.484464, 1.08122", \
            "0.0425505, 0.0489448, 0.0599632, 0.078014, 0.117783, 0.225552, 0.487199, 1.08248" \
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
            "0.0481946, 0.0518869, 0.0589114, 0.0720706, 0.0982129, 0.154588, 0.281109, 0.566754", \
            "0.0507192, 0.0544057, 0.0614223, 0.074585, 0.100739, 0.157126, 0.283643, 0.569351", \
            "0.0554177, 0.0590881, 0.0660882, 0.0792592, 0.105439, 0.161846, 0.288444, 0.574058", \
            "0.0639174, 0.0675675, 0.0745598, 0.0877608, 0.113997, 0.170458, 0.29701, 0.582717", \
            "0.0772333, 0.0810553, 0.0882371, 0.101609, 0.12797, 0.184479, 0.311152, 0.596812", \
            "0.0935495, 0.0977116, 0.105505, 0.119749, 0.146961, 0.203629, 0.33027, 0.615929", \
            "0.112283, 0.116988, 0.12562, 0.140867, 0.169012, 0.226645, 0.353417, 0.639103", \
            "0.132559, 0.13799, 0.147844, 0.164671, 0.19425, 0.25242, 0.379899, 0.66555", \
            "0.154072, 0.160327, 0.171713, 0.190898, 0.222766, 0.282245, 0.409627, 0.696148", \
            "0.176193, 0.183456, 0.196713, 0.219168, 0.255148, 0.317593, 0.445718, 0.731781" \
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
            "0.0121639, 0.0151522, 0.0214272, 0.0350343, 0.0661269, 0.138529, 0.304492, 0.679855", \
            "0.0121669, 0.0151662, 0.021441, 0.03504, 0.066121, 0.138534, 0.304492, 0.679723", \
            "0.0121885, 0.0151923, 0.0214672, 0.035059, 0.0661304, 0.138514, 0.30451, 0.679821", \
            "0.0122769, 0.0152818, 0.0215544, 0.0351104, 0.0661402, 0.138519, 0.304494, 0.679843", \
            "0.0134057, 0.0163347, 0.0223903, 0.0355921, 0.0663229, 0.13857, 0.304464, 0.67984", \
            "0.0155156, 0.0185536, 0.0247414, 0.0379576, 0.0678781, 0.138961, 0.30448, 0.679897", \
            "0.0187946, 0.0219196, 0.0281037, 0.0409742, 0.0703968, 0.140737, 0.305052, 0.679877", \
            "0.0232175, 0.0266449, 0.0330827, 0.0456598, 0.0738469, 0.142653, 0.306449, 0.68045", \
            "0.0288642, 0.0327083, 0.0398107, 0.0525813, 0.0794807, 0.14559, 0.30763, 0.681578", \
            "0.0366454, 0.041019, 0.0491041, 0.0631349, 0.0894096, 0.152055, 0.310011, 0.682964" \
          );
        }
      }
    }
  }
}
