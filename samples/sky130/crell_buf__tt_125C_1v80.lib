/* Written by Crell from its own ngspice runs; header from the kit's Liberty. */
library ("crell_buf__tt_125C_1v80") {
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
  cell ("crell_buf") {
    area : 1.9856;
    cell_leakage_power : 114.573;
    leakage_power () {
      value : 161.442;
      when : "!A";
    }
    leakage_power () {
      value : 67.7032;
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
      capacitance : 0.00145312;
      rise_capacitance : 0.00145384;
      fall_capacitance : 0.00145239;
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
            "0.0430738, 0.0468463, 0.0543756, 0.0696336, 0.102421, 0.175489, 0.340121, 0.711788", \
            "0.0454847, 0.0492502, 0.0567666, 0.0720239, 0.104814, 0.177902, 0.34256, 0.714189", \
            "0.049946, 0.0536881, 0.0611672, 0.0764012, 0.109214, 0.182331, 0.34698, 0.718649", \
            "0.0579194, 0.0616197, 0.0690309, 0.0842022, 0.117018, 0.190173, 0.354884, 0.726607", \
            "0.0697906, 0.0736939, 0.08132, 0.096542, 0.129298, 0.20244, 0.367198, 0.738949", \
            "0.085116, 0.0894659, 0.0975846, 0.113203, 0.146148, 0.219255, 0.383995, 0.755653", \
            "0.105069, 0.110189, 0.119358, 0.135811, 0.168972, 0.242302, 0.406945, 0.778727", \
            "0.131529, 0.137516, 0.14841, 0.166783, 0.200978, 0.27466, 0.43966, 0.811308", \
            "0.167576, 0.17447, 0.187366, 0.209224, 0.246074, 0.321197, 0.487565, 0.859488", \
            "0.21829, 0.226172, 0.241209, 0.267572, 0.310285, 0.388547, 0.558571, 0.933507" \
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
            "0.0152125, 0.0190912, 0.0279897, 0.0489536, 0.0980107, 0.209993, 0.463379, 1.03567", \
            "0.015203, 0.0190998, 0.0280004, 0.04897, 0.0980071, 0.209928, 0.463371, 1.03566", \
            "0.0152225, 0.0191204, 0.0280216, 0.0489925, 0.097967, 0.210051, 0.46338, 1.03567", \
            "0.015463, 0.0193313, 0.0281861, 0.0490661, 0.0980308, 0.209961, 0.463385, 1.0356", \
            "0.017242, 0.0209014, 0.0292905, 0.0495764, 0.0980921, 0.210052, 0.463399, 1.03563", \
            "0.0200222, 0.0236176, 0.0315702, 0.0511024, 0.0987455, 0.210168, 0.463439, 1.0356", \
            "0.0239208, 0.0278397, 0.0356626, 0.0538302, 0.100189, 0.210776, 0.463538, 1.03559", \
            "0.0287781, 0.0336008, 0.0422041, 0.0595843, 0.103402, 0.212306, 0.464353, 1.03533", \
            "0.0351694, 0.0409453, 0.0514206, 0.06951, 0.110711, 0.216897, 0.467005, 1.03666", \
            "0.0443329, 0.0507755, 0.0633881, 0.0847817, 0.124976, 0.226648, 0.475356, 1.04185" \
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
            "0.0480996, 0.0521077, 0.0598657, 0.0746392, 0.104352, 0.16888, 0.313968, 0.641309", \
            "0.0502172, 0.0542151, 0.0619642, 0.0767428, 0.106467, 0.171018, 0.316019, 0.64345", \
            "0.0542021, 0.0581797, 0.065914, 0.0807038, 0.110464, 0.175043, 0.320138, 0.647497", \
            "0.061246, 0.0651968, 0.0729209, 0.0877408, 0.11757, 0.182197, 0.327261, 0.654727", \
            "0.0708465, 0.0750218, 0.0830977, 0.0982118, 0.128185, 0.192867, 0.338038, 0.66533", \
            "0.0811195, 0.0855427, 0.0940819, 0.110067, 0.141051, 0.205936, 0.351042, 0.678277", \
            "0.0915617, 0.0963184, 0.105416, 0.12222, 0.154005, 0.219822, 0.365184, 0.692488", \
            "0.101337, 0.10658, 0.116446, 0.134368, 0.167414, 0.233662, 0.37969, 0.707024", \
            "0.108216, 0.114118, 0.125185, 0.144907, 0.180223, 0.24827, 0.394387, 0.722572", \
            "0.106992, 0.113786, 0.126532, 0.149054, 0.188284, 0.26096, 0.410213, 0.738525" \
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
            "0.0134172, 0.0168512, 0.0241121, 0.039945, 0.076391, 0.161181, 0.355078, 0.793291", \
            "0.0134264, 0.0168633, 0.0241256, 0.0399537, 0.0763992, 0.161198, 0.355051, 0.793257", \
            "0.0134572, 0.0169005, 0.0241635, 0.0399946, 0.0763984, 0.161208, 0.355036, 0.79331", \
            "0.0136466, 0.0170827, 0.0243199, 0.0400895, 0.0764404, 0.161213, 0.355048, 0.793248", \
            "0.0152045, 0.0186656, 0.0257225, 0.0409867, 0.0767562, 0.161244, 0.355081, 0.793286", \
            "0.0172194, 0.0207562, 0.028058, 0.0435348, 0.0786725, 0.161837, 0.355063, 0.793288", \
            "0.0200267, 0.0236275, 0.030969, 0.0463314, 0.0810334, 0.163558, 0.355696, 0.793327", \
            "0.0239989, 0.0277107, 0.0351386, 0.0504063, 0.0842472, 0.165336, 0.357023, 0.793864", \
            "0.0299065, 0.0339212, 0.0416903, 0.0570921, 0.0904486, 0.169178, 0.358593, 0.79509", \
            "0.0387774, 0.0433232, 0.0518936, 0.0680654, 0.101827, 0.179503, 0.364501, 0.797347" \
          );
        }
      }
    }
  }
}
