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
    cell_leakage_power : 0.35457;
    leakage_power () {
      value : 0.504464;
      when : "!A";
    }
    leakage_power () {
      value : 0.204675;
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
      capacitance : 0.0013849;
      rise_capacitance : 0.00138466;
      fall_capacitance : 0.00138514;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("X") {
      direction : output;
      function : "A";
      max_capacitance : 0.15;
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
            "0.0416755, 0.0458508, 0.0545591, 0.0730483, 0.113561, 0.203988, 0.407747, 0.867703", \
            "0.0442857, 0.0484525, 0.0571418, 0.075621, 0.116151, 0.206594, 0.410357, 0.870312", \
            "0.048985, 0.0531197, 0.061756, 0.080199, 0.12076, 0.211256, 0.415049, 0.875017", \
            "0.0571231, 0.0612139, 0.0697642, 0.0881443, 0.128733, 0.219318, 0.423177, 0.883176", \
            "0.0686068, 0.0728323, 0.0815086, 0.0998547, 0.140415, 0.231067, 0.435005, 0.895051", \
            "0.0825111, 0.0870123, 0.0959155, 0.114385, 0.155048, 0.245696, 0.449697, 0.909795", \
            "0.0986097, 0.103704, 0.113205, 0.13189, 0.172439, 0.263305, 0.467314, 0.927454", \
            "0.116006, 0.122139, 0.132985, 0.152508, 0.193014, 0.283716, 0.487993, 0.948136", \
            "0.13285, 0.140366, 0.153547, 0.175412, 0.216609, 0.307223, 0.51145, 0.97182", \
            "0.145296, 0.154453, 0.17079, 0.197329, 0.241452, 0.332814, 0.537444, 0.997915" \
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
            "0.0149451, 0.019692, 0.0307418, 0.0565081, 0.115637, 0.249411, 0.551658, 1.23429", \
            "0.0149577, 0.0197016, 0.0307485, 0.0565087, 0.115638, 0.249411, 0.551658, 1.23429", \
            "0.0150157, 0.019729, 0.0307713, 0.0565169, 0.115639, 0.249412, 0.551659, 1.23429", \
            "0.0152838, 0.0199416, 0.0308659, 0.0565358, 0.115644, 0.249415, 0.55166, 1.23429", \
            "0.016501, 0.0210173, 0.0315522, 0.0567954, 0.115658, 0.249415, 0.55166, 1.23429", \
            "0.0186289, 0.022831, 0.0328596, 0.0575884, 0.116005, 0.249438, 0.551659, 1.23429", \
            "0.0222, 0.0261096, 0.0353103, 0.0587314, 0.116535, 0.249832, 0.551699, 1.23429", \
            "0.027401, 0.0314981, 0.0400324, 0.0614896, 0.11733, 0.250278, 0.552117, 1.23429", \
            "0.0343386, 0.0392852, 0.0482653, 0.0677601, 0.12004, 0.251011, 0.552655, 1.23471", \
            "0.0435459, 0.0498353, 0.0607314, 0.0800224, 0.127601, 0.254165, 0.554161, 1.23537" \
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
            "0.0506124, 0.0542545, 0.0611342, 0.0738886, 0.0988405, 0.151983, 0.270954, 0.539422", \
            "0.0532469, 0.0568817, 0.0637568, 0.0765168, 0.101475, 0.154621, 0.273594, 0.542062", \
            "0.0581851, 0.061805, 0.0686659, 0.0814294, 0.106403, 0.159562, 0.278542, 0.547014", \
            "0.067234, 0.0708392, 0.0776929, 0.0904742, 0.115487, 0.16868, 0.287682, 0.556152", \
            "0.0824626, 0.0861466, 0.0930906, 0.105983, 0.131102, 0.184359, 0.303395, 0.57191", \
            "0.102774, 0.106873, 0.114448, 0.128151, 0.153967, 0.207357, 0.326394, 0.594888", \
            "0.12812, 0.132877, 0.141411, 0.156196, 0.183081, 0.237486, 0.356601, 0.625042", \
            "0.159132, 0.164751, 0.17478, 0.191424, 0.219921, 0.275011, 0.394928, 0.663416", \
            "0.198133, 0.204695, 0.216508, 0.235961, 0.267198, 0.323836, 0.443675, 0.713044", \
            "0.249505, 0.257161, 0.271055, 0.294154, 0.330159, 0.390083, 0.510688, 0.779577" \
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
            "0.0122295, 0.0151047, 0.0211055, 0.033957, 0.0630101, 0.130733, 0.286617, 0.6397", \
            "0.0122489, 0.0151242, 0.0211215, 0.0339642, 0.0630134, 0.130733, 0.286618, 0.639701", \
            "0.012305, 0.0151799, 0.0211704, 0.0340022, 0.0630271, 0.130736, 0.286619, 0.639701", \
            "0.012453, 0.0153409, 0.021308, 0.034068, 0.0630525, 0.130744, 0.286622, 0.639703", \
            "0.0132671, 0.0160034, 0.0218206, 0.0343987, 0.0631801, 0.130771, 0.286622, 0.639703", \
            "0.0155777, 0.018404, 0.0242088, 0.0365673, 0.0644847, 0.131083, 0.286637, 0.639703", \
            "0.0191626, 0.0221152, 0.0278398, 0.0397763, 0.0672001, 0.132845, 0.287088, 0.639704", \
            "0.0239531, 0.0273323, 0.0334417, 0.0450219, 0.0710559, 0.135054, 0.288517, 0.640205", \
            "0.0299555, 0.0338566, 0.0408787, 0.0529331, 0.0775518, 0.138495, 0.289903, 0.641501", \
            "0.0380171, 0.0424636, 0.0506275, 0.0643326, 0.0885216, 0.145505, 0.292317, 0.642663" \
          );
        }
      }
    }
  }
}
