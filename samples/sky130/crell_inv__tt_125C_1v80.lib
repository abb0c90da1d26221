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
    cell_leakage_power : 25.8877;
    leakage_power () {
      value : 0.0616997;
      when : "!A";
    }
    leakage_power () {
      value : 51.7137;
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
      capacitance : 0.00222261;
      rise_capacitance : 0.00222224;
      fall_capacitance : 0.00222297;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "!A";
      max_capacitance : 0.15;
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
            "0.0152235, 0.018723, 0.0263326, 0.0428675, 0.0794609, 0.161453, 0.346373, 0.763863", \
            "0.0175704, 0.0209444, 0.0284653, 0.0450335, 0.0817245, 0.163799, 0.348767, 0.766281", \
            "0.0212614, 0.0253018, 0.0326228, 0.0490565, 0.0857712, 0.167923, 0.35295, 0.770497", \
            "0.0250045, 0.0302846, 0.0398775, 0.0565388, 0.0930824, 0.17523, 0.3603, 0.77787", \
            "0.0290352, 0.035823, 0.0483418, 0.0695569, 0.106358, 0.188258, 0.373263, 0.79085", \
            "0.0335772, 0.041948, 0.0578031, 0.0854495, 0.13012, 0.211562, 0.396166, 0.81356", \
            "0.0387554, 0.048973, 0.0684497, 0.103402, 0.161739, 0.253326, 0.436858, 0.853608", \
            "0.0442327, 0.0567832, 0.0806456, 0.123679, 0.197911, 0.317472, 0.509454, 0.924463", \
            "0.0491938, 0.064646, 0.0940618, 0.146896, 0.238748, 0.392419, 0.633884, 1.05041", \
            "0.0523652, 0.0711756, 0.107393, 0.17262, 0.285478, 0.477172, 0.790684, 1.27445" \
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
            "0.0124247, 0.0171951, 0.0279814, 0.0523343, 0.107367, 0.231557, 0.512151, 1.14589", \
            "0.0130474, 0.0172809, 0.0279813, 0.0523357, 0.107368, 0.231557, 0.512151, 1.14589", \
            "0.0166086, 0.0199638, 0.0289791, 0.0523363, 0.107371, 0.231557, 0.512152, 1.14589", \
            "0.0226688, 0.0269508, 0.0341214, 0.0543119, 0.107375, 0.23156, 0.512153, 1.14589", \
            "0.0293088, 0.0349556, 0.045155, 0.0627813, 0.109807, 0.23156, 0.512153, 1.14589", \
            "0.0385335, 0.0456904, 0.0590792, 0.0815917, 0.122712, 0.23341, 0.512153, 1.14589", \
            "0.0524294, 0.0610093, 0.0776975, 0.107202, 0.154593, 0.251219, 0.51246, 1.14589", \
            "0.074385, 0.0845008, 0.104408, 0.141281, 0.203507, 0.301599, 0.533144, 1.14589", \
            "0.109809, 0.121695, 0.145297, 0.189508, 0.268218, 0.395514, 0.608977, 1.16208", \
            "0.168663, 0.182143, 0.209874, 0.262487, 0.357696, 0.521377, 0.777864, 1.26713" \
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
            "0.013631, 0.016214, 0.0217965, 0.0339372, 0.060876, 0.121321, 0.257704, 0.565643", \
            "0.016035, 0.0185995, 0.0242063, 0.0364226, 0.0634423, 0.12394, 0.260351, 0.568304", \
            "0.0195355, 0.022786, 0.028649, 0.0408745, 0.0679636, 0.128525, 0.264974, 0.572946", \
            "0.0234593, 0.0277567, 0.035626, 0.0489064, 0.075977, 0.13658, 0.273067, 0.58106", \
            "0.0281432, 0.0337004, 0.0439693, 0.0615115, 0.0902649, 0.15079, 0.287271, 0.595271", \
            "0.0336932, 0.0408442, 0.0540709, 0.0768824, 0.113987, 0.17591, 0.312204, 0.62013", \
            "0.0401298, 0.0492827, 0.0662555, 0.0956189, 0.143895, 0.219942, 0.356118, 0.663694", \
            "0.0474352, 0.0590402, 0.0806874, 0.118335, 0.180544, 0.279716, 0.433845, 0.740288", \
            "0.0555476, 0.0700645, 0.0973956, 0.145362, 0.225187, 0.353237, 0.554184, 0.875458", \
            "0.0643736, 0.0822145, 0.116278, 0.176827, 0.278651, 0.443211, 0.703397, 1.10708" \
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
            "0.00770535, 0.0108016, 0.0178133, 0.0336723, 0.0695338, 0.150476, 0.333366, 0.74644", \
            "0.00820173, 0.0109567, 0.0178188, 0.0336759, 0.0695358, 0.150477, 0.333366, 0.74644", \
            "0.0110941, 0.0132353, 0.0188856, 0.0336898, 0.0695435, 0.15048, 0.333368, 0.74644", \
            "0.0151776, 0.0182149, 0.023668, 0.0360663, 0.0695577, 0.150484, 0.33337, 0.746441", \
            "0.0211782, 0.0250314, 0.032098, 0.0443882, 0.0730764, 0.150486, 0.333371, 0.746442", \
            "0.0305458, 0.0353763, 0.044247, 0.0597799, 0.0864801, 0.154343, 0.333369, 0.746441", \
            "0.0451914, 0.0513534, 0.0625812, 0.0819601, 0.114788, 0.174229, 0.33593, 0.746441", \
            "0.0683753, 0.0762839, 0.0906657, 0.11517, 0.156048, 0.224061, 0.362574, 0.746656", \
            "0.105673, 0.115683, 0.134206, 0.165717, 0.21724, 0.301851, 0.441994, 0.776201", \
            "0.167165, 0.179359, 0.202818, 0.243568, 0.309743, 0.415782, 0.589823, 0.892387" \
          );
        }
      }
    }
  }
}
