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
    cell_leakage_power : 0.252307;
    leakage_power () {
      value : 0.000204942;
      when : "!A";
    }
    leakage_power () {
      value : 0.504409;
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
      capacitance : 0.00212986;
      rise_capacitance : 0.00213073;
      fall_capacitance : 0.00212898;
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
            "0.0164817, 0.0203509, 0.0287506, 0.0469922, 0.0873312, 0.177713, 0.381557, 0.84176", \
            "0.0191916, 0.0229453, 0.0312627, 0.0495762, 0.0900489, 0.18051, 0.384358, 0.84453", \
            "0.0242112, 0.0279923, 0.0361147, 0.0543404, 0.0948599, 0.185482, 0.389417, 0.849661", \
            "0.0303238, 0.0356539, 0.0451365, 0.0630381, 0.103505, 0.194162, 0.398243, 0.858617", \
            "0.0378114, 0.0450206, 0.0578365, 0.0789254, 0.118986, 0.209579, 0.413736, 0.874159", \
            "0.0468665, 0.0564421, 0.0736776, 0.102139, 0.146804, 0.236858, 0.440859, 0.901109", \
            "0.0582968, 0.0704898, 0.0931131, 0.131284, 0.191034, 0.285342, 0.488637, 0.948779", \
            "0.0736113, 0.0887499, 0.117312, 0.167242, 0.247513, 0.368706, 0.573135, 1.03239", \
            "0.0950042, 0.11352, 0.148859, 0.212001, 0.317521, 0.480559, 0.722848, 1.17936", \
            "0.12602, 0.148453, 0.191725, 0.269937, 0.404365, 0.620584, 0.94642, 1.43946" \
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
            "0.0127795, 0.0179253, 0.0295533, 0.0558054, 0.115134, 0.248926, 0.551484, 1.2347", \
            "0.0129221, 0.0179162, 0.0295561, 0.0558054, 0.115132, 0.249009, 0.551448, 1.23454", \
            "0.0155974, 0.019563, 0.0298469, 0.0558087, 0.115107, 0.249007, 0.551492, 1.23445", \
            "0.0217868, 0.0252463, 0.0335636, 0.0565396, 0.115131, 0.248978, 0.551369, 1.23446", \
            "0.0295263, 0.0346941, 0.0438546, 0.0627187, 0.11585, 0.249011, 0.551507, 1.23478", \
            "0.0403538, 0.0474011, 0.0597056, 0.0798431, 0.124785, 0.249132, 0.551432, 1.23457", \
            "0.0550702, 0.0645716, 0.081515, 0.108742, 0.151969, 0.259907, 0.551514, 1.23437", \
            "0.0763438, 0.0883265, 0.11092, 0.148464, 0.205311, 0.301027, 0.560791, 1.23473", \
            "0.109449, 0.123774, 0.151853, 0.201786, 0.280311, 0.395378, 0.617487, 1.23863", \
            "0.163702, 0.180005, 0.213334, 0.275729, 0.381314, 0.538878, 0.770983, 1.30771" \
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
            "0.0122154, 0.0144604, 0.0192967, 0.0298388, 0.0532891, 0.105976, 0.224902, 0.493416", \
            "0.0148197, 0.0170559, 0.0219326, 0.0325412, 0.0560525, 0.108763, 0.227673, 0.496155", \
            "0.018237, 0.0212728, 0.0266835, 0.0373186, 0.0608981, 0.113657, 0.232616, 0.501158", \
            "0.0221247, 0.0262489, 0.0336229, 0.0458441, 0.0694244, 0.122208, 0.241197, 0.509678", \
            "0.0263215, 0.0318604, 0.0418613, 0.0583848, 0.0845055, 0.137253, 0.256216, 0.524715", \
            "0.0304749, 0.0378347, 0.0511642, 0.0734386, 0.108309, 0.163701, 0.282549, 0.551003", \
            "0.0337674, 0.0434619, 0.06109, 0.0907714, 0.137603, 0.208762, 0.328812, 0.597053", \
            "0.0345826, 0.0473158, 0.0704579, 0.109584, 0.172071, 0.267429, 0.410254, 0.677725", \
            "0.0299062, 0.046341, 0.076553, 0.127888, 0.210599, 0.337812, 0.529116, 0.819502", \
            "0.0144644, 0.0353695, 0.0742822, 0.141239, 0.249569, 0.418287, 0.674177, 1.05381" \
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
            "0.00652692, 0.00917671, 0.0151788, 0.0287487, 0.0594335, 0.128685, 0.285165, 0.638592", \
            "0.00724216, 0.00951223, 0.0151777, 0.0287489, 0.0594376, 0.128667, 0.285106, 0.638473", \
            "0.00994283, 0.0119252, 0.0165531, 0.0288874, 0.0594321, 0.128699, 0.28517, 0.638581", \
            "0.0138817, 0.016558, 0.0214783, 0.0316257, 0.0596304, 0.128651, 0.285142, 0.638445", \
            "0.0196626, 0.0232242, 0.0295753, 0.0403674, 0.0638422, 0.128702, 0.285144, 0.638487", \
            "0.0281576, 0.0328505, 0.0412862, 0.0552889, 0.0781399, 0.133861, 0.285102, 0.638548", \
            "0.0410798, 0.0471406, 0.0581175, 0.076618, 0.106127, 0.155576, 0.289428, 0.638602", \
            "0.0612001, 0.0689959, 0.083125, 0.107125, 0.145867, 0.206346, 0.319458, 0.640108", \
            "0.09332, 0.103176, 0.121352, 0.152334, 0.202839, 0.281896, 0.404013, 0.675898", \
            "0.145849, 0.157812, 0.180918, 0.22081, 0.285914, 0.389166, 0.54876, 0.801902" \
          );
        }
      }
    }
  }
}
