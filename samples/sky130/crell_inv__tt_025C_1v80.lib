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
      capacitance : 0.002142;
      rise_capacitance : 0.00214159;
      fall_capacitance : 0.00214241;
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
            "0.0164692, 0.0203325, 0.0287274, 0.0469594, 0.0872892, 0.177629, 0.38136, 0.841308", \
            "0.0191885, 0.022937, 0.0312558, 0.0495447, 0.0900029, 0.180449, 0.384241, 0.84422", \
            "0.024202, 0.0279888, 0.0360946, 0.0542885, 0.09482, 0.185388, 0.389267, 0.849293", \
            "0.0303087, 0.0356367, 0.0451146, 0.063012, 0.103445, 0.19409, 0.398071, 0.858152", \
            "0.0378109, 0.0450071, 0.0578223, 0.0788898, 0.118946, 0.209489, 0.413532, 0.873713", \
            "0.0468628, 0.0564197, 0.0736746, 0.102123, 0.146713, 0.236771, 0.440672, 0.900843", \
            "0.0582894, 0.0704774, 0.0930923, 0.131293, 0.190996, 0.285227, 0.488473, 0.948428", \
            "0.0736027, 0.0887053, 0.117273, 0.16724, 0.247498, 0.368551, 0.572943, 1.03197", \
            "0.0949779, 0.113486, 0.1488, 0.211966, 0.317521, 0.480578, 0.722418, 1.17909", \
            "0.125968, 0.148415, 0.191681, 0.269895, 0.404241, 0.620531, 0.946357, 1.43887" \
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
            "0.0127662, 0.0179065, 0.0295276, 0.0557582, 0.115036, 0.248804, 0.551041, 1.23366", \
            "0.0129164, 0.0179109, 0.0295305, 0.0557594, 0.115036, 0.248804, 0.551041, 1.23366", \
            "0.0156048, 0.0195675, 0.0298275, 0.0557635, 0.115039, 0.248805, 0.551041, 1.23366", \
            "0.0218717, 0.0253074, 0.0335522, 0.0564936, 0.115043, 0.248806, 0.551042, 1.23367", \
            "0.0295668, 0.034697, 0.0438345, 0.0626441, 0.115715, 0.248807, 0.551042, 1.23367", \
            "0.0403266, 0.0473433, 0.0596123, 0.0797538, 0.124581, 0.248919, 0.551042, 1.23367", \
            "0.0550121, 0.0644607, 0.0813667, 0.108555, 0.15172, 0.259563, 0.551043, 1.23367", \
            "0.0762245, 0.0881889, 0.110688, 0.148148, 0.204946, 0.300286, 0.559839, 1.23367", \
            "0.109294, 0.123554, 0.151562, 0.201411, 0.279709, 0.394568, 0.616151, 1.2368", \
            "0.163542, 0.179753, 0.212867, 0.275112, 0.380443, 0.537947, 0.768883, 1.30485" \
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
            "0.0122128, 0.0144536, 0.0192926, 0.0298342, 0.0532822, 0.105953, 0.22483, 0.493262", \
            "0.0148175, 0.0170517, 0.021923, 0.0325329, 0.0560435, 0.108752, 0.227648, 0.496089", \
            "0.0182284, 0.0212659, 0.0266773, 0.0373117, 0.0608845, 0.113642, 0.232566, 0.50102", \
            "0.0221077, 0.0262292, 0.0336161, 0.0458319, 0.0694094, 0.122208, 0.241163, 0.509635", \
            "0.0263225, 0.0318677, 0.0418491, 0.058375, 0.0844938, 0.137257, 0.256223, 0.524707", \
            "0.0304651, 0.0378317, 0.0511822, 0.0734451, 0.108325, 0.16372, 0.282582, 0.551035", \
            "0.033777, 0.0434784, 0.06112, 0.0908062, 0.137693, 0.208776, 0.328819, 0.59707", \
            "0.0345931, 0.0472991, 0.0704699, 0.109652, 0.172208, 0.267607, 0.41025, 0.677752", \
            "0.0298986, 0.0463588, 0.0765794, 0.127976, 0.210628, 0.33812, 0.5292, 0.81954", \
            "0.0144205, 0.0353585, 0.0743129, 0.141278, 0.24976, 0.418629, 0.67437, 1.05394" \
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
            "0.00653388, 0.00917472, 0.0151713, 0.0287259, 0.0593799, 0.128569, 0.284903, 0.637996", \
            "0.00725965, 0.0095165, 0.0151796, 0.0287312, 0.0593824, 0.12857, 0.284903, 0.637996", \
            "0.0100305, 0.0119588, 0.0165739, 0.028886, 0.0593897, 0.128574, 0.284905, 0.637997", \
            "0.0139964, 0.0166717, 0.0215661, 0.0316483, 0.0595824, 0.128583, 0.284908, 0.637998", \
            "0.0197181, 0.0232627, 0.0296049, 0.0403909, 0.0637541, 0.128583, 0.284908, 0.637998", \
            "0.0281497, 0.0328245, 0.0412267, 0.0552411, 0.078024, 0.133704, 0.284908, 0.637998", \
            "0.0410196, 0.0470634, 0.0580165, 0.0764746, 0.105916, 0.155219, 0.289083, 0.637998", \
            "0.061112, 0.0688627, 0.0829705, 0.10695, 0.14565, 0.205807, 0.318854, 0.639289", \
            "0.0931176, 0.102956, 0.121077, 0.151969, 0.202327, 0.281249, 0.402951, 0.675045", \
            "0.14564, 0.157575, 0.180492, 0.220284, 0.285212, 0.388294, 0.547237, 0.799926" \
          );
        }
      }
    }
  }
}
