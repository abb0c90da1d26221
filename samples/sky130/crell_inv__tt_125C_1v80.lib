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
      capacitance : 0.00221026;
      rise_capacitance : 0.00221208;
      fall_capacitance : 0.00220845;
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
            "0.0152321, 0.0187314, 0.0263421, 0.0428827, 0.0794919, 0.161523, 0.346547, 0.764247", \
            "0.0175711, 0.0209479, 0.0284757, 0.0450423, 0.0817576, 0.16387, 0.348932, 0.766627", \
            "0.0212677, 0.0253124, 0.0326279, 0.0490758, 0.0858059, 0.167998, 0.353136, 0.770806", \
            "0.0250118, 0.0303025, 0.0398995, 0.0565644, 0.093124, 0.175314, 0.360478, 0.778236", \
            "0.0290403, 0.0358352, 0.048362, 0.0695974, 0.106395, 0.188326, 0.373409, 0.791206", \
            "0.0335824, 0.0419576, 0.0578197, 0.0854789, 0.130191, 0.211636, 0.396315, 0.813838", \
            "0.038756, 0.0489724, 0.0684574, 0.103453, 0.161832, 0.25347, 0.437016, 0.853844", \
            "0.0442298, 0.0567938, 0.0806587, 0.123687, 0.197962, 0.31767, 0.50965, 0.924782", \
            "0.0492004, 0.0646696, 0.0940533, 0.146916, 0.238766, 0.392564, 0.634244, 1.05068", \
            "0.0524113, 0.0711884, 0.107407, 0.17262, 0.285478, 0.477421, 0.791062, 1.2751" \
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
            "0.0124333, 0.0172145, 0.0280124, 0.0523856, 0.107433, 0.231758, 0.512562, 1.14681", \
            "0.0130491, 0.0172896, 0.0279927, 0.0523768, 0.107477, 0.231775, 0.512602, 1.14698", \
            "0.0165904, 0.0199779, 0.0290125, 0.0523907, 0.107441, 0.231765, 0.512614, 1.14709", \
            "0.0226068, 0.0269181, 0.0341298, 0.0543534, 0.107459, 0.231773, 0.51257, 1.14698", \
            "0.0292834, 0.0349409, 0.0451677, 0.0628499, 0.109927, 0.23177, 0.512629, 1.14682", \
            "0.0385376, 0.0457367, 0.0591519, 0.0817181, 0.12294, 0.233723, 0.512574, 1.14636", \
            "0.0524983, 0.0611435, 0.0778335, 0.107369, 0.154864, 0.251575, 0.512958, 1.14703", \
            "0.0744895, 0.0846627, 0.10467, 0.141559, 0.20382, 0.302176, 0.533923, 1.14682", \
            "0.11008, 0.121977, 0.145648, 0.19016, 0.268778, 0.396276, 0.610427, 1.16314", \
            "0.168983, 0.182639, 0.210297, 0.263175, 0.358709, 0.522612, 0.779212, 1.26921" \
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
            "0.0136339, 0.0162151, 0.0218026, 0.0339504, 0.0608806, 0.121351, 0.25779, 0.565828", \
            "0.0160341, 0.0186021, 0.0242086, 0.0364327, 0.063457, 0.123963, 0.260403, 0.568493", \
            "0.0195425, 0.022791, 0.0286556, 0.0408902, 0.0679805, 0.128549, 0.265003, 0.573126", \
            "0.0234672, 0.0277673, 0.0356301, 0.0489199, 0.0759885, 0.136586, 0.273089, 0.581093", \
            "0.0281376, 0.0336945, 0.0439743, 0.0614983, 0.0902708, 0.150792, 0.287274, 0.595335", \
            "0.0336881, 0.0408451, 0.0540535, 0.0768795, 0.114002, 0.175903, 0.312194, 0.620157", \
            "0.0401188, 0.0492661, 0.0662228, 0.0955822, 0.143819, 0.219927, 0.356115, 0.663681", \
            "0.0474247, 0.059032, 0.080654, 0.118324, 0.180454, 0.279539, 0.433838, 0.740237", \
            "0.0555398, 0.0700507, 0.0973466, 0.145274, 0.225094, 0.353167, 0.55411, 0.875397", \
            "0.0643862, 0.0822236, 0.116248, 0.176746, 0.278494, 0.4429, 0.703149, 1.10691" \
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
            "0.00770823, 0.0108098, 0.0178261, 0.0337055, 0.0696199, 0.150634, 0.333733, 0.747176", \
            "0.00818585, 0.0109547, 0.0178305, 0.0337051, 0.0695996, 0.150668, 0.333629, 0.747327", \
            "0.011037, 0.013202, 0.0188817, 0.0337078, 0.0696023, 0.150664, 0.333676, 0.747281", \
            "0.01506, 0.0181111, 0.0236225, 0.0360465, 0.0696236, 0.150604, 0.333629, 0.747238", \
            "0.0211227, 0.0249687, 0.0320926, 0.044431, 0.0731687, 0.150656, 0.333659, 0.747312", \
            "0.0305184, 0.0353659, 0.0442783, 0.0598432, 0.0866146, 0.154689, 0.333779, 0.747299", \
            "0.0452253, 0.051404, 0.0626441, 0.0821064, 0.114989, 0.174497, 0.336449, 0.747069", \
            "0.0684418, 0.076396, 0.0908035, 0.115394, 0.156367, 0.224513, 0.363365, 0.747621", \
            "0.10581, 0.115851, 0.13444, 0.166019, 0.217702, 0.30253, 0.442886, 0.777662", \
            "0.167404, 0.179642, 0.203147, 0.244036, 0.310334, 0.416704, 0.590967, 0.894379" \
          );
        }
      }
    }
  }
}
