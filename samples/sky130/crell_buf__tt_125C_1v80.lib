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
    cell_leakage_power : 37.6511;
    leakage_power () {
      value : 51.744;
      when : "!A";
    }
    leakage_power () {
      value : 23.5582;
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
      capacitance : 0.00143589;
      rise_capacitance : 0.00143678;
      fall_capacitance : 0.00143499;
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
            "0.0433224, 0.0473774, 0.0556067, 0.0725826, 0.109404, 0.19154, 0.37657, 0.794243", \
            "0.0456819, 0.0497347, 0.0579448, 0.0749165, 0.111752, 0.193901, 0.378964, 0.796719", \
            "0.0500106, 0.0540318, 0.0622031, 0.0791522, 0.116007, 0.198188, 0.383289, 0.800989", \
            "0.0576217, 0.0615959, 0.0696895, 0.0865715, 0.123437, 0.205678, 0.390819, 0.808591", \
            "0.0684145, 0.0725709, 0.080853, 0.0977555, 0.134555, 0.216828, 0.402021, 0.819751", \
            "0.081636, 0.086151, 0.0948108, 0.111986, 0.148948, 0.231171, 0.416348, 0.834252", \
            "0.0976809, 0.102896, 0.1124, 0.130165, 0.16715, 0.249592, 0.434748, 0.85257", \
            "0.116816, 0.122947, 0.134055, 0.153319, 0.19096, 0.273496, 0.458921, 0.87664", \
            "0.139368, 0.146468, 0.159659, 0.182008, 0.221618, 0.30529, 0.491501, 0.909438", \
            "0.16554, 0.173654, 0.189117, 0.216032, 0.260397, 0.346605, 0.536079, 0.955782" \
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
            "0.0157373, 0.0200795, 0.0300964, 0.053595, 0.108228, 0.232487, 0.513241, 1.14748", \
            "0.0157378, 0.0200927, 0.0300899, 0.0536098, 0.108227, 0.232508, 0.51337, 1.14757", \
            "0.0157634, 0.0201159, 0.0301321, 0.0536176, 0.108222, 0.232376, 0.513359, 1.1477", \
            "0.0160079, 0.0203247, 0.0302678, 0.0536602, 0.108243, 0.232454, 0.51336, 1.14771", \
            "0.0175886, 0.0217588, 0.0312704, 0.054104, 0.10832, 0.23253, 0.513378, 1.14706", \
            "0.020152, 0.0240927, 0.0331743, 0.0553895, 0.108868, 0.232586, 0.513325, 1.14775", \
            "0.0238841, 0.0279914, 0.0366595, 0.0575232, 0.109873, 0.233118, 0.513429, 1.14765", \
            "0.0287107, 0.0335888, 0.0425943, 0.0622233, 0.112256, 0.234149, 0.513833, 1.14752", \
            "0.0349851, 0.0408379, 0.051435, 0.0709836, 0.118201, 0.237743, 0.515935, 1.14834", \
            "0.0437171, 0.0504607, 0.0632574, 0.0851674, 0.130293, 0.245934, 0.52282, 1.15164" \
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
            "0.049487, 0.0534331, 0.0610119, 0.0752594, 0.103508, 0.164339, 0.300877, 0.608969", \
            "0.0516927, 0.0556313, 0.0632041, 0.0774543, 0.10571, 0.166549, 0.303093, 0.611087", \
            "0.0558929, 0.0598127, 0.0673691, 0.0816291, 0.109912, 0.170773, 0.307336, 0.615448", \
            "0.0635223, 0.067419, 0.0749627, 0.0892505, 0.117592, 0.178501, 0.315092, 0.623219", \
            "0.0749606, 0.0790562, 0.0868429, 0.101345, 0.129818, 0.190784, 0.327357, 0.635444", \
            "0.0885159, 0.0928779, 0.101207, 0.116602, 0.146028, 0.207145, 0.343714, 0.651842", \
            "0.104342, 0.109121, 0.11811, 0.134401, 0.164733, 0.226838, 0.363586, 0.671585", \
            "0.123054, 0.128392, 0.138304, 0.155886, 0.187568, 0.250204, 0.387678, 0.695691", \
            "0.145285, 0.15135, 0.162576, 0.18219, 0.216257, 0.280635, 0.418135, 0.727089", \
            "0.170852, 0.177844, 0.19085, 0.213508, 0.251784, 0.320481, 0.460655, 0.76968" \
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
            "0.0133258, 0.0166366, 0.0235933, 0.0385622, 0.0727409, 0.152454, 0.335237, 0.748503", \
            "0.0133344, 0.0166494, 0.0235959, 0.0385688, 0.0727238, 0.152447, 0.335238, 0.74878", \
            "0.0133609, 0.0166783, 0.0236377, 0.0385791, 0.0727404, 0.152422, 0.335161, 0.748567", \
            "0.0134903, 0.0168189, 0.023745, 0.0386564, 0.0727547, 0.152426, 0.335179, 0.748655", \
            "0.0148744, 0.0181447, 0.02488, 0.0393455, 0.0730328, 0.152467, 0.335242, 0.748708", \
            "0.016967, 0.0203416, 0.0272789, 0.0418881, 0.0748183, 0.152951, 0.335238, 0.748527", \
            "0.0200031, 0.0234422, 0.0304101, 0.0448083, 0.0773333, 0.154742, 0.335792, 0.748852", \
            "0.0241418, 0.0277605, 0.0348655, 0.0491368, 0.0806892, 0.156646, 0.337111, 0.749237", \
            "0.0300499, 0.0340298, 0.0415869, 0.0560679, 0.0868619, 0.16035, 0.338625, 0.750527", \
            "0.0387706, 0.0432954, 0.0517563, 0.0672671, 0.0982478, 0.16981, 0.343679, 0.75246" \
          );
        }
      }
    }
  }
}
