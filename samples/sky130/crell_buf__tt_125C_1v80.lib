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
      capacitance : 0.00143726;
      rise_capacitance : 0.00143702;
      fall_capacitance : 0.00143751;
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
            "0.0433134, 0.047363, 0.0555874, 0.072568, 0.109376, 0.19147, 0.376439, 0.793962", \
            "0.0456795, 0.0497204, 0.0579308, 0.0749051, 0.111724, 0.19383, 0.378802, 0.796324", \
            "0.050025, 0.0540403, 0.0622043, 0.0791446, 0.115985, 0.198126, 0.38312, 0.800652", \
            "0.0576666, 0.0616361, 0.0697148, 0.0865797, 0.123421, 0.205622, 0.390662, 0.808218", \
            "0.0684447, 0.0726042, 0.0808838, 0.0977742, 0.134558, 0.216786, 0.401877, 0.819464", \
            "0.0816455, 0.0861673, 0.0948305, 0.111999, 0.148951, 0.231133, 0.416242, 0.833855", \
            "0.0976933, 0.102904, 0.112416, 0.130166, 0.167145, 0.249572, 0.434634, 0.852247", \
            "0.116845, 0.12297, 0.134066, 0.153322, 0.190945, 0.27346, 0.458843, 0.876388", \
            "0.139405, 0.1465, 0.159679, 0.182008, 0.221591, 0.305237, 0.491337, 0.909167", \
            "0.165573, 0.173695, 0.189143, 0.216027, 0.260352, 0.346561, 0.535886, 0.955313" \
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
            "0.0157204, 0.0200587, 0.0300647, 0.0535641, 0.108149, 0.232285, 0.512902, 1.14667", \
            "0.01573, 0.0200699, 0.0300731, 0.0535671, 0.10815, 0.232285, 0.512902, 1.14667", \
            "0.015795, 0.0201163, 0.0301117, 0.0535819, 0.108152, 0.232287, 0.512903, 1.14667", \
            "0.016138, 0.0203869, 0.0302736, 0.0536437, 0.108159, 0.232289, 0.512904, 1.14667", \
            "0.0177162, 0.0218574, 0.03132, 0.0540973, 0.108226, 0.232288, 0.512903, 1.14667", \
            "0.0202457, 0.0241967, 0.0331997, 0.0553852, 0.108796, 0.232378, 0.512904, 1.14667", \
            "0.0239452, 0.0280337, 0.0366663, 0.0574808, 0.109808, 0.232917, 0.513016, 1.14667", \
            "0.0287837, 0.0336016, 0.0425584, 0.06214, 0.112203, 0.234092, 0.513637, 1.14672", \
            "0.0349928, 0.0408257, 0.0513764, 0.070831, 0.118078, 0.237518, 0.515674, 1.14742", \
            "0.0436921, 0.0503908, 0.063167, 0.0850154, 0.130073, 0.245687, 0.522284, 1.15066" \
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
            "0.0494815, 0.0534255, 0.0609963, 0.0752381, 0.103494, 0.164309, 0.300778, 0.608753", \
            "0.0516912, 0.0556259, 0.0631903, 0.0774377, 0.105702, 0.166525, 0.302997, 0.610974", \
            "0.0558892, 0.0598054, 0.0673536, 0.0816066, 0.109894, 0.170737, 0.307222, 0.615205", \
            "0.063533, 0.0674286, 0.0749643, 0.0892435, 0.117584, 0.178475, 0.314991, 0.62298", \
            "0.0749723, 0.0790661, 0.086857, 0.101351, 0.129826, 0.190773, 0.327322, 0.635351", \
            "0.0885217, 0.0928815, 0.101211, 0.116597, 0.146026, 0.207153, 0.34368, 0.651684", \
            "0.104349, 0.109123, 0.118104, 0.134403, 0.164717, 0.226836, 0.363563, 0.671507", \
            "0.123066, 0.128394, 0.138302, 0.155877, 0.187549, 0.250196, 0.387675, 0.695731", \
            "0.145313, 0.151357, 0.162587, 0.182184, 0.21624, 0.280617, 0.418143, 0.727147", \
            "0.17087, 0.177862, 0.190871, 0.213522, 0.251749, 0.320448, 0.460632, 0.76965" \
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
            "0.0133107, 0.0166136, 0.0235375, 0.038501, 0.072659, 0.152282, 0.334854, 0.747926", \
            "0.0133264, 0.0166324, 0.0235593, 0.0385107, 0.0726623, 0.152282, 0.334854, 0.747926", \
            "0.0134185, 0.0167012, 0.0236131, 0.0385438, 0.0726719, 0.152286, 0.334855, 0.747927", \
            "0.0136011, 0.0168956, 0.0237931, 0.0386632, 0.0727145, 0.152295, 0.334859, 0.747928", \
            "0.0149763, 0.0182355, 0.0249167, 0.0393459, 0.0729808, 0.152341, 0.33486, 0.747928", \
            "0.0170951, 0.0204627, 0.0273231, 0.0418648, 0.0747392, 0.152829, 0.334872, 0.747927", \
            "0.0200772, 0.0235158, 0.0304099, 0.0447881, 0.0772248, 0.154642, 0.335463, 0.747929", \
            "0.0241845, 0.0278028, 0.0348692, 0.0490752, 0.0805796, 0.15648, 0.336821, 0.748486", \
            "0.0300603, 0.0340219, 0.0415597, 0.0559832, 0.0867142, 0.160136, 0.338287, 0.749752", \
            "0.0387584, 0.0432633, 0.051716, 0.0671208, 0.0979878, 0.169568, 0.34337, 0.751722" \
          );
        }
      }
    }
  }
}
