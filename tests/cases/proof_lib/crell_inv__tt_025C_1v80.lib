/* Written by Crell from its own ngspice runs; header from the kit's Liberty. */
library ("crell_inv__tt_025C_1v80") {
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
    cell_leakage_power : 1.34556;
    leakage_power () {
      value : 8.08437e-05;
      when : "!A";
    }
    leakage_power () {
      value : 2.69103;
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
      capacitance : 0.0021613;
      rise_capacitance : 0.0021623;
      fall_capacitance : 0.00216031;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "!A";
      max_capacitance : 0.196688;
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
            "0.0147768, 0.0179272, 0.0245462, 0.0384877, 0.0682664, 0.13286, 0.273554, 0.581, 1.25243", \
            "0.0173826, 0.0204319, 0.0269806, 0.0409488, 0.0708258, 0.13549, 0.276265, 0.583829, 1.2553", \
            "0.02156, 0.0252095, 0.0316097, 0.0454765, 0.0753892, 0.140156, 0.281031, 0.588547, 1.26006", \
            "0.0261092, 0.0310183, 0.0395663, 0.0537796, 0.0835612, 0.148362, 0.289285, 0.596876, 1.26839", \
            "0.0309213, 0.0375473, 0.0491205, 0.0678361, 0.0982569, 0.162888, 0.303806, 0.611421, 1.2831", \
            "0.03563, 0.0443069, 0.0597823, 0.0850913, 0.123847, 0.188706, 0.329382, 0.636945, 1.30864", \
            "0.0400512, 0.050948, 0.0708591, 0.104545, 0.156938, 0.234629, 0.374636, 0.681773, 1.35321", \
            "0.0436141, 0.0570272, 0.081842, 0.125035, 0.194801, 0.299868, 0.454641, 0.760735, 1.43154", \
            "0.0448885, 0.061276, 0.0918233, 0.145641, 0.235643, 0.376308, 0.58273, 0.899984, 1.56912", \
            "0.0411031, 0.0610458, 0.0983987, 0.164771, 0.277265, 0.460213, 0.738215, 1.14072, 1.81159" \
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
            "0.0113973, 0.0156334, 0.0249003, 0.0451254, 0.0893573, 0.185969, 0.397195, 0.8583, 1.8665", \
            "0.0119554, 0.0157289, 0.0248994, 0.045129, 0.0893248, 0.186042, 0.397223, 0.858421, 1.86665", \
            "0.0152815, 0.0182407, 0.0259049, 0.045133, 0.0893338, 0.185964, 0.397037, 0.858715, 1.86645", \
            "0.0212769, 0.0249257, 0.0309107, 0.0472656, 0.0893476, 0.185982, 0.397186, 0.858711, 1.86709", \
            "0.0287864, 0.0335758, 0.0419097, 0.0560031, 0.0925226, 0.186018, 0.397212, 0.858797, 1.86682", \
            "0.0389256, 0.045557, 0.0569281, 0.0749816, 0.106333, 0.189267, 0.39721, 0.858803, 1.86693", \
            "0.0527673, 0.0615293, 0.0770928, 0.101914, 0.139301, 0.209698, 0.399388, 0.858721, 1.86644", \
            "0.0733404, 0.0840522, 0.104105, 0.138068, 0.189176, 0.264409, 0.426805, 0.858993, 1.86674", \
            "0.106034, 0.118585, 0.14276, 0.186294, 0.256555, 0.358538, 0.512213, 0.890461, 1.86703", \
            "0.15994, 0.174076, 0.202455, 0.255129, 0.346105, 0.486671, 0.685429, 1.01759, 1.89313" \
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
            "0.0129406, 0.0152164, 0.0199503, 0.0299024, 0.0512065, 0.097491, 0.198422, 0.418962, 0.900653", \
            "0.0156059, 0.0178694, 0.0226372, 0.0326612, 0.0540359, 0.100379, 0.201291, 0.42191, 0.903489", \
            "0.0195512, 0.0224472, 0.0275264, 0.0375742, 0.0590275, 0.105432, 0.206438, 0.426992, 0.908653", \
            "0.0242861, 0.028203, 0.0350993, 0.046383, 0.0678448, 0.114278, 0.215314, 0.435889, 0.917474", \
            "0.0301089, 0.0353122, 0.0445431, 0.0597386, 0.0834737, 0.129879, 0.230884, 0.451473, 0.933185", \
            "0.0373391, 0.0441583, 0.056347, 0.0765628, 0.108208, 0.157371, 0.258252, 0.478811, 0.960338", \
            "0.0463351, 0.0552467, 0.0711586, 0.0977936, 0.139821, 0.203558, 0.306362, 0.526667, 1.00815", \
            "0.05748, 0.0690259, 0.0897257, 0.124449, 0.179744, 0.264563, 0.3906, 0.610648, 1.09169", \
            "0.0714004, 0.0861677, 0.112916, 0.15804, 0.230232, 0.3419, 0.509747, 0.758452, 1.23802", \
            "0.0891463, 0.107767, 0.141783, 0.200026, 0.293809, 0.439984, 0.661467, 0.991346, 1.49539" \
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
            "0.00690451, 0.0095563, 0.0153627, 0.0280705, 0.0558243, 0.11652, 0.249121, 0.53894, 1.17203", \
            "0.00740579, 0.0097465, 0.0153641, 0.028062, 0.0558187, 0.116534, 0.2491, 0.538968, 1.17196", \
            "0.0100225, 0.0118896, 0.0164798, 0.0281599, 0.0558119, 0.116523, 0.24914, 0.539014, 1.17227", \
            "0.0139641, 0.0165508, 0.0211238, 0.0306558, 0.0560128, 0.116538, 0.249156, 0.538889, 1.17214", \
            "0.0196987, 0.0231119, 0.0291221, 0.0391175, 0.0601919, 0.116597, 0.249097, 0.539015, 1.17225", \
            "0.028224, 0.0326362, 0.0405048, 0.0535351, 0.0742361, 0.12243, 0.249103, 0.539065, 1.17191", \
            "0.0413234, 0.0469903, 0.0570692, 0.0739971, 0.100968, 0.144358, 0.255119, 0.538926, 1.17225", \
            "0.0617993, 0.0690799, 0.0820443, 0.103719, 0.138599, 0.193087, 0.28748, 0.543428, 1.17227", \
            "0.0944772, 0.103674, 0.120331, 0.148248, 0.193071, 0.263565, 0.371763, 0.586563, 1.17332", \
            "0.148092, 0.159257, 0.180312, 0.216328, 0.273923, 0.364508, 0.505072, 0.72003, 1.22444" \
          );
        }
      }
    }
  }
}
