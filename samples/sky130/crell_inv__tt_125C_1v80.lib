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
      capacitance : 0.00223559;
      rise_capacitance : 0.00223741;
      fall_capacitance : 0.00223376;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "!A";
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
            "0.0139107, 0.0170121, 0.0237589, 0.0384479, 0.0709981, 0.143948, 0.308568, 0.68011", \
            "0.0161642, 0.0191486, 0.025816, 0.0405187, 0.0731441, 0.146177, 0.310784, 0.682431", \
            "0.0189726, 0.0228875, 0.0297835, 0.0443635, 0.076986, 0.150077, 0.314733, 0.686338", \
            "0.0213718, 0.0265155, 0.0358357, 0.0514663, 0.0839225, 0.156973, 0.321644, 0.693294", \
            "0.0231886, 0.0297462, 0.0419156, 0.0625345, 0.0964783, 0.169261, 0.333847, 0.705443", \
            "0.0240723, 0.0321124, 0.0474019, 0.0742277, 0.117625, 0.19126, 0.355413, 0.72679", \
            "0.0229733, 0.0328168, 0.0515097, 0.0852205, 0.14186, 0.230392, 0.393761, 0.764467", \
            "0.0175517, 0.0296547, 0.0526555, 0.0940191, 0.165617, 0.281851, 0.46216, 0.831171", \
            "0.00356029, 0.0184876, 0.0469146, 0.097799, 0.186107, 0.334724, 0.569452, 0.949836", \
            "-0.0262246, -0.00798501, 0.0270558, 0.0901566, 0.19881, 0.383116, 0.687128, 1.1566" \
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
            "0.0114258, 0.0157296, 0.0254742, 0.0474621, 0.097152, 0.209262, 0.462455, 1.03466", \
            "0.0124796, 0.0161463, 0.0254744, 0.0474595, 0.097082, 0.209263, 0.462542, 1.03467", \
            "0.016594, 0.0193753, 0.0271182, 0.0474721, 0.0971312, 0.209252, 0.462608, 1.03466", \
            "0.0222231, 0.0263778, 0.0331598, 0.0505906, 0.0971506, 0.209247, 0.462612, 1.03481", \
            "0.028765, 0.0343214, 0.0442549, 0.0606262, 0.101442, 0.209227, 0.462271, 1.03481", \
            "0.0379419, 0.0448879, 0.0580027, 0.0800295, 0.117142, 0.213586, 0.462613, 1.0348", \
            "0.0520256, 0.0602894, 0.0763499, 0.105231, 0.15146, 0.236432, 0.464904, 1.03463", \
            "0.0743952, 0.0840601, 0.103261, 0.138797, 0.199587, 0.293889, 0.494705, 1.03475", \
            "0.110516, 0.122002, 0.144756, 0.187222, 0.263359, 0.388043, 0.584373, 1.06637", \
            "0.170701, 0.183479, 0.210277, 0.260897, 0.352376, 0.511548, 0.762651, 1.19853" \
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
            "0.0144573, 0.017222, 0.0231929, 0.0361235, 0.0647961, 0.129067, 0.274017, 0.601216", \
            "0.01693, 0.0196717, 0.0256559, 0.0386945, 0.0674329, 0.131738, 0.27674, 0.603943", \
            "0.0209506, 0.0242304, 0.0302618, 0.0432862, 0.0721249, 0.136519, 0.281463, 0.608881", \
            "0.0258397, 0.0301357, 0.0380349, 0.0516403, 0.0804351, 0.144873, 0.289878, 0.617187", \
            "0.0323144, 0.037826, 0.0480472, 0.0656145, 0.0953103, 0.159644, 0.304718, 0.631985", \
            "0.0411016, 0.0481412, 0.0612332, 0.0839085, 0.121141, 0.18583, 0.330628, 0.657809", \
            "0.0532997, 0.062283, 0.0790013, 0.10808, 0.156135, 0.232463, 0.376475, 0.703269", \
            "0.0709369, 0.0822335, 0.103443, 0.140483, 0.20207, 0.300855, 0.457696, 0.782957", \
            "0.0974031, 0.111437, 0.138029, 0.184897, 0.26356, 0.390459, 0.591389, 0.924247", \
            "0.138693, 0.155793, 0.188639, 0.247549, 0.347187, 0.509694, 0.768271, 1.17274" \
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
            "0.00812033, 0.0114025, 0.0188509, 0.0356774, 0.0737286, 0.159606, 0.35355, 0.79184", \
            "0.00840269, 0.0114136, 0.0188509, 0.0356731, 0.0737241, 0.159589, 0.353658, 0.791823", \
            "0.0110126, 0.0133547, 0.0195834, 0.0356754, 0.0737239, 0.159603, 0.353621, 0.791785", \
            "0.0151747, 0.0182546, 0.0237945, 0.0374415, 0.0737302, 0.159596, 0.353615, 0.791861", \
            "0.0213633, 0.0252099, 0.0323485, 0.0448885, 0.0763326, 0.159595, 0.353598, 0.791877", \
            "0.031037, 0.0358868, 0.0447748, 0.0603447, 0.0882282, 0.162246, 0.353615, 0.791853", \
            "0.0462449, 0.0524249, 0.0636529, 0.0830133, 0.115925, 0.179485, 0.354915, 0.791765", \
            "0.0703896, 0.0783295, 0.0927401, 0.117229, 0.157935, 0.226336, 0.377114, 0.791926", \
            "0.109367, 0.119408, 0.137978, 0.169525, 0.220937, 0.305232, 0.448488, 0.813511", \
            "0.173754, 0.186039, 0.209567, 0.250402, 0.316573, 0.422139, 0.595963, 0.915972" \
          );
        }
      }
    }
  }
}
