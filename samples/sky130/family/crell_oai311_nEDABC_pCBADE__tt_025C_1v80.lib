/* Written by Crell from its own ngspice runs; header from the kit's Liberty. */
library ("crell_oai311_nEDABC_pCBADE__tt_025C_1v80") {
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
  cell ("crell_oai311_nEDABC_pCBADE") {
    area : 5.7816;
    cell_leakage_power : 1.35029;
    leakage_power () {
      value : 7.50221e-06;
      when : "!A&!B&!C&!D&!E";
    }
    leakage_power () {
      value : 1.68153e-05;
      when : "!A&!B&!C&!D&E";
    }
    leakage_power () {
      value : 1.66618e-05;
      when : "!A&!B&!C&D&!E";
    }
    leakage_power () {
      value : 0.000125061;
      when : "!A&!B&!C&D&E";
    }
    leakage_power () {
      value : 9.06302e-06;
      when : "!A&!B&C&!D&!E";
    }
    leakage_power () {
      value : 6.35738e-05;
      when : "!A&!B&C&!D&E";
    }
    leakage_power () {
      value : 8.08437e-05;
      when : "!A&!B&C&D&!E";
    }
    leakage_power () {
      value : 8.07221;
      when : "!A&!B&C&D&E";
    }
    leakage_power () {
      value : 9.06296e-06;
      when : "!A&B&!C&!D&!E";
    }
    leakage_power () {
      value : 6.35731e-05;
      when : "!A&B&!C&!D&E";
    }
    leakage_power () {
      value : 8.08437e-05;
      when : "!A&B&!C&D&!E";
    }
    leakage_power () {
      value : 6.74775;
      when : "!A&B&!C&D&E";
    }
    leakage_power () {
      value : 9.06297e-06;
      when : "!A&B&C&!D&!E";
    }
    leakage_power () {
      value : 6.35739e-05;
      when : "!A&B&C&!D&E";
    }
    leakage_power () {
      value : 8.08437e-05;
      when : "!A&B&C&D&!E";
    }
    leakage_power () {
      value : 5.4475;
      when : "!A&B&C&D&E";
    }
    leakage_power () {
      value : 9.06297e-06;
      when : "A&!B&!C&!D&!E";
    }
    leakage_power () {
      value : 6.35739e-05;
      when : "A&!B&!C&!D&E";
    }
    leakage_power () {
      value : 8.08437e-05;
      when : "A&!B&!C&D&!E";
    }
    leakage_power () {
      value : 6.63762;
      when : "A&!B&!C&D&E";
    }
    leakage_power () {
      value : 9.06299e-06;
      when : "A&!B&C&!D&!E";
    }
    leakage_power () {
      value : 6.35738e-05;
      when : "A&!B&C&!D&E";
    }
    leakage_power () {
      value : 8.08437e-05;
      when : "A&!B&C&D&!E";
    }
    leakage_power () {
      value : 5.44751;
      when : "A&!B&C&D&E";
    }
    leakage_power () {
      value : 9.06299e-06;
      when : "A&B&!C&!D&!E";
    }
    leakage_power () {
      value : 6.35738e-05;
      when : "A&B&!C&!D&E";
    }
    leakage_power () {
      value : 8.08437e-05;
      when : "A&B&!C&D&!E";
    }
    leakage_power () {
      value : 5.44207;
      when : "A&B&!C&D&E";
    }
    leakage_power () {
      value : 9.063e-06;
      when : "A&B&C&!D&!E";
    }
    leakage_power () {
      value : 6.35739e-05;
      when : "A&B&C&!D&E";
    }
    leakage_power () {
      value : 8.08437e-05;
      when : "A&B&C&D&!E";
    }
    leakage_power () {
      value : 5.41341;
      when : "A&B&C&D&E";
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
      capacitance : 0.00209704;
      rise_capacitance : 0.00211115;
      fall_capacitance : 0.00208293;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : input;
      capacitance : 0.00195787;
      rise_capacitance : 0.00197092;
      fall_capacitance : 0.00194482;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("C") {
      direction : input;
      capacitance : 0.00178484;
      rise_capacitance : 0.0018047;
      fall_capacitance : 0.00176498;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("D") {
      direction : input;
      capacitance : 0.00211725;
      rise_capacitance : 0.00213928;
      fall_capacitance : 0.00209521;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("E") {
      direction : input;
      capacitance : 0.0021599;
      rise_capacitance : 0.00215875;
      fall_capacitance : 0.00216105;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "!(D&E&(A|B|C))";
      max_capacitance : 0.0607678;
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
            "0.139002, 0.149405, 0.172397, 0.222951, 0.334694, 0.583576, 1.14267, 2.4027", \
            "0.141242, 0.151658, 0.17467, 0.22525, 0.337015, 0.585911, 1.14501, 2.40505", \
            "0.145163, 0.155606, 0.17867, 0.229311, 0.341139, 0.590077, 1.1492, 2.40929", \
            "0.151394, 0.161869, 0.184993, 0.235734, 0.347669, 0.596694, 1.15586, 2.41599", \
            "0.161018, 0.171502, 0.194655, 0.245473, 0.357536, 0.606703, 1.16597, 2.42615", \
            "0.175856, 0.186306, 0.209436, 0.260254, 0.372397, 0.621705, 1.1811, 2.44138", \
            "0.196659, 0.20791, 0.232253, 0.283555, 0.395699, 0.645103, 1.20468, 2.46508", \
            "0.219255, 0.232076, 0.259623, 0.317, 0.434385, 0.683996, 1.24374, 2.50434", \
            "0.243543, 0.258611, 0.290745, 0.356978, 0.489466, 0.751849, 1.31153, 2.57202", \
            "0.275225, 0.292982, 0.330666, 0.407636, 0.559757, 0.854359, 1.4324, 2.69146" \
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
            "0.117713, 0.131346, 0.162164, 0.231718, 0.388721, 0.742641, 1.54118, 3.34389", \
            "0.11771, 0.131348, 0.162178, 0.231714, 0.388715, 0.742473, 1.5413, 3.34392", \
            "0.11769, 0.131344, 0.162178, 0.231719, 0.388721, 0.742641, 1.54132, 3.34394", \
            "0.117672, 0.131315, 0.162178, 0.231715, 0.388717, 0.742448, 1.54121, 3.34393", \
            "0.117672, 0.131365, 0.162161, 0.231642, 0.38872, 0.742614, 1.54124, 3.34391", \
            "0.120359, 0.133474, 0.163368, 0.23185, 0.388716, 0.742458, 1.54127, 3.34389", \
            "0.132317, 0.144508, 0.172779, 0.238161, 0.390282, 0.742618, 1.54139, 3.3439", \
            "0.157326, 0.17003, 0.198439, 0.260762, 0.404563, 0.745365, 1.54137, 3.34396", \
            "0.197724, 0.211305, 0.241503, 0.306979, 0.448235, 0.770578, 1.54383, 3.34386", \
            "0.256004, 0.271373, 0.304958, 0.376554, 0.527601, 0.844874, 1.57927, 3.34342" \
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
            "0.0778827, 0.084119, 0.0976129, 0.126459, 0.18849, 0.324182, 0.626611, 1.30648", \
            "0.0804989, 0.0867327, 0.10023, 0.129079, 0.19111, 0.326803, 0.629237, 1.3091", \
            "0.0851063, 0.0913463, 0.104853, 0.133713, 0.195752, 0.331452, 0.633895, 1.31377", \
            "0.0924745, 0.0987236, 0.112246, 0.141143, 0.20321, 0.338931, 0.641384, 1.32127", \
            "0.104007, 0.110236, 0.123761, 0.152698, 0.214832, 0.350609, 0.653098, 1.33298", \
            "0.122222, 0.128586, 0.142212, 0.171042, 0.233252, 0.369132, 0.671686, 1.35163", \
            "0.148063, 0.155006, 0.169832, 0.200628, 0.263823, 0.399863, 0.702552, 1.38256", \
            "0.183654, 0.191713, 0.20871, 0.243368, 0.312872, 0.45267, 0.755675, 1.43587", \
            "0.228894, 0.239154, 0.260517, 0.302825, 0.383443, 0.538316, 0.848038, 1.52858", \
            "0.282879, 0.296401, 0.324554, 0.379723, 0.481268, 0.662488, 1.00262, 1.69028" \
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
            "0.0618919, 0.0690057, 0.0848634, 0.120162, 0.199133, 0.376863, 0.778809, 1.68699", \
            "0.0618264, 0.0689484, 0.0848377, 0.120158, 0.199106, 0.376861, 0.778964, 1.68699", \
            "0.0617558, 0.0689009, 0.0847897, 0.120132, 0.199114, 0.376925, 0.778808, 1.68691", \
            "0.0616361, 0.0687851, 0.0847266, 0.120104, 0.199114, 0.376908, 0.778825, 1.68691", \
            "0.0617673, 0.0687967, 0.0845758, 0.119999, 0.19908, 0.376854, 0.778837, 1.68693", \
            "0.0653923, 0.0720082, 0.0870984, 0.121347, 0.199185, 0.376891, 0.778853, 1.68697", \
            "0.0753634, 0.0819349, 0.0966426, 0.128942, 0.203545, 0.377363, 0.779023, 1.68697", \
            "0.0948133, 0.101426, 0.116216, 0.148671, 0.220133, 0.385902, 0.779163, 1.68695", \
            "0.129831, 0.137013, 0.152611, 0.185867, 0.257469, 0.415865, 0.791616, 1.68658", \
            "0.187307, 0.195749, 0.213772, 0.250694, 0.325739, 0.484473, 0.839886, 1.7007" \
          );
        }
      }
      timing () {
        related_pin : "B";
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
            "0.126727, 0.137126, 0.160113, 0.210661, 0.322392, 0.571252, 1.13029, 2.39028", \
            "0.128485, 0.138897, 0.161901, 0.212466, 0.324215, 0.573089, 1.13212, 2.39214", \
            "0.13196, 0.142392, 0.165437, 0.216059, 0.327853, 0.576763, 1.13583, 2.3958", \
            "0.137934, 0.1484, 0.171499, 0.222201, 0.334091, 0.583068, 1.14219, 2.40223", \
            "0.147806, 0.158289, 0.181432, 0.232218, 0.34423, 0.59333, 1.15253, 2.41258", \
            "0.164773, 0.175231, 0.198379, 0.249247, 0.361404, 0.610684, 1.17001, 2.43022", \
            "0.189948, 0.201761, 0.227075, 0.278982, 0.391331, 0.640861, 1.20047, 2.46077", \
            "0.221111, 0.235039, 0.264587, 0.324882, 0.444094, 0.693958, 1.25381, 2.51439", \
            "0.258818, 0.275853, 0.311771, 0.384066, 0.523526, 0.787993, 1.34791, 2.60838", \
            "0.304357, 0.324931, 0.368559, 0.456824, 0.625526, 0.934879, 1.5143, 2.77394" \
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
            "0.117715, 0.131344, 0.162178, 0.231718, 0.388721, 0.742608, 1.54138, 3.34395", \
            "0.117688, 0.131344, 0.162178, 0.231716, 0.388705, 0.742643, 1.54136, 3.34392", \
            "0.117695, 0.131347, 0.162178, 0.231719, 0.388717, 0.742619, 1.54129, 3.34391", \
            "0.117696, 0.131347, 0.162177, 0.231715, 0.38872, 0.742523, 1.54131, 3.3437", \
            "0.117768, 0.131398, 0.162199, 0.231715, 0.388688, 0.742509, 1.54121, 3.34396", \
            "0.122654, 0.135493, 0.16477, 0.232067, 0.388712, 0.742615, 1.5414, 3.3439", \
            "0.1394, 0.150956, 0.177726, 0.241264, 0.390979, 0.742611, 1.54114, 3.34389", \
            "0.170543, 0.183414, 0.211645, 0.271036, 0.409206, 0.745705, 1.54138, 3.34386", \
            "0.216018, 0.23107, 0.263343, 0.329711, 0.465644, 0.775803, 1.5428, 3.3438", \
            "0.276497, 0.294708, 0.333735, 0.413038, 0.567405, 0.870231, 1.58295, 3.34396" \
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
            "0.0771926, 0.0831715, 0.096399, 0.125547, 0.190236, 0.334872, 0.660515, 1.39523", \
            "0.0800856, 0.086086, 0.0993395, 0.128524, 0.193244, 0.337897, 0.663566, 1.39821", \
            "0.084906, 0.0909448, 0.104267, 0.133532, 0.19833, 0.343039, 0.66871, 1.40344", \
            "0.0925202, 0.0986166, 0.112041, 0.141452, 0.206398, 0.351213, 0.67696, 1.41171", \
            "0.10442, 0.110566, 0.1241, 0.15369, 0.218861, 0.363865, 0.689719, 1.42452", \
            "0.12306, 0.129503, 0.143389, 0.173142, 0.238564, 0.383839, 0.709899, 1.44476", \
            "0.149214, 0.156503, 0.172096, 0.204575, 0.271453, 0.417062, 0.743434, 1.47857", \
            "0.18422, 0.19317, 0.211922, 0.249748, 0.324669, 0.474352, 0.801168, 1.53655", \
            "0.227531, 0.2393, 0.263726, 0.311568, 0.400956, 0.568756, 0.901712, 1.63761", \
            "0.278575, 0.294467, 0.327274, 0.390723, 0.505388, 0.705539, 1.07272, 1.81383" \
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
            "0.0516428, 0.0591213, 0.0759814, 0.113885, 0.199409, 0.392117, 0.827174, 1.8094", \
            "0.051641, 0.0591104, 0.0759893, 0.113897, 0.199411, 0.392107, 0.827147, 1.80901", \
            "0.05164, 0.0591171, 0.0759804, 0.11389, 0.199408, 0.392118, 0.827159, 1.8093", \
            "0.0516394, 0.059104, 0.0759847, 0.113906, 0.199408, 0.392109, 0.827167, 1.80947", \
            "0.0522642, 0.059551, 0.076122, 0.113903, 0.199405, 0.39212, 0.826911, 1.80929", \
            "0.0570469, 0.0637933, 0.0794316, 0.115639, 0.199515, 0.392106, 0.827135, 1.80927", \
            "0.0687737, 0.075639, 0.0908571, 0.124664, 0.204223, 0.39238, 0.827157, 1.80943", \
            "0.0905729, 0.0976974, 0.113391, 0.147627, 0.22278, 0.40065, 0.827191, 1.80925", \
            "0.127553, 0.135627, 0.152922, 0.188985, 0.265396, 0.432799, 0.838178, 1.80936", \
            "0.186782, 0.196444, 0.216916, 0.258126, 0.339743, 0.509582, 0.887268, 1.81946" \
          );
        }
      }
      timing () {
        related_pin : "C";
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
            "0.0944217, 0.104834, 0.127839, 0.178408, 0.29016, 0.539048, 1.09814, 2.35822", \
            "0.0959618, 0.106405, 0.129452, 0.180065, 0.291856, 0.540777, 1.09987, 2.35993", \
            "0.0988608, 0.109343, 0.132458, 0.183163, 0.295045, 0.544023, 1.10316, 2.36325", \
            "0.104304, 0.114818, 0.137989, 0.188799, 0.300804, 0.549881, 1.10909, 2.36925", \
            "0.114552, 0.125068, 0.148241, 0.199044, 0.311094, 0.560255, 1.11952, 2.37971", \
            "0.134838, 0.144494, 0.167272, 0.217834, 0.329601, 0.578606, 1.13784, 2.39801", \
            "0.166308, 0.178066, 0.202736, 0.252507, 0.363277, 0.611404, 1.17014, 2.43004", \
            "0.201792, 0.216567, 0.247531, 0.309045, 0.424873, 0.670681, 1.2276, 2.48654", \
            "0.239218, 0.257517, 0.296112, 0.373496, 0.518887, 0.778439, 1.33082, 2.58662", \
            "0.277659, 0.299751, 0.346664, 0.441922, 0.624225, 0.948645, 1.5177, 2.76541" \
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
            "0.117596, 0.131219, 0.162146, 0.231686, 0.388627, 0.74261, 1.54121, 3.3437", \
            "0.11757, 0.131248, 0.162036, 0.23171, 0.388628, 0.742405, 1.54084, 3.3433", \
            "0.117481, 0.131184, 0.162071, 0.231706, 0.388485, 0.742415, 1.54099, 3.34395", \
            "0.11695, 0.130884, 0.161972, 0.23165, 0.388717, 0.742613, 1.54123, 3.34338", \
            "0.115199, 0.128929, 0.160434, 0.231528, 0.388542, 0.74263, 1.54116, 3.34357", \
            "0.121912, 0.134336, 0.1632, 0.230599, 0.388625, 0.742624, 1.54116, 3.34389", \
            "0.144437, 0.156304, 0.182382, 0.243368, 0.390124, 0.742164, 1.54114, 3.34351", \
            "0.17385, 0.189681, 0.222265, 0.285241, 0.417459, 0.745351, 1.54063, 3.34338", \
            "0.218063, 0.237237, 0.277036, 0.354024, 0.495361, 0.790728, 1.54212, 3.34374", \
            "0.279636, 0.303328, 0.35221, 0.447583, 0.621264, 0.9257, 1.6033, 3.34385" \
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
            "0.0669458, 0.0734123, 0.0877678, 0.119642, 0.190997, 0.351448, 0.713588, 1.5313", \
            "0.0696205, 0.0761889, 0.0907, 0.122769, 0.194291, 0.354849, 0.717038, 1.53481", \
            "0.0742068, 0.080888, 0.0955932, 0.127912, 0.19968, 0.360408, 0.722702, 1.5405", \
            "0.0818974, 0.0886587, 0.103552, 0.136177, 0.208265, 0.369241, 0.731684, 1.54956", \
            "0.0944081, 0.10121, 0.116213, 0.149109, 0.221592, 0.382915, 0.745586, 1.56357", \
            "0.113294, 0.120764, 0.136629, 0.169837, 0.242698, 0.404476, 0.767484, 1.58567", \
            "0.138493, 0.147473, 0.166077, 0.203391, 0.278137, 0.440429, 0.803913, 1.62241", \
            "0.170071, 0.18175, 0.205487, 0.251033, 0.336366, 0.502589, 0.866732, 1.68574", \
            "0.207836, 0.223572, 0.255181, 0.314459, 0.419659, 0.607515, 0.976242, 1.79599", \
            "0.251291, 0.272979, 0.31603, 0.3953, 0.531988, 0.760936, 1.16601, 1.98835" \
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
            "0.0400937, 0.0483711, 0.0670322, 0.109155, 0.20408, 0.418204, 0.901716, 1.99382", \
            "0.0401016, 0.0483719, 0.0670537, 0.109157, 0.204078, 0.418228, 0.901782, 1.9938", \
            "0.0401225, 0.0483813, 0.067062, 0.109148, 0.204088, 0.418226, 0.901778, 1.99383", \
            "0.0402398, 0.0484567, 0.0670712, 0.10916, 0.204088, 0.418228, 0.90168, 1.99381", \
            "0.0417122, 0.0494693, 0.0674789, 0.109196, 0.204081, 0.418222, 0.901717, 1.99385", \
            "0.0489372, 0.0558717, 0.072042, 0.111238, 0.204201, 0.418148, 0.901691, 1.99386", \
            "0.0634431, 0.0705389, 0.0865013, 0.122165, 0.208805, 0.418213, 0.90175, 1.99384", \
            "0.0882995, 0.0960096, 0.112798, 0.149254, 0.229214, 0.425453, 0.901793, 1.99378", \
            "0.129127, 0.137786, 0.156516, 0.195727, 0.277943, 0.45849, 0.909608, 1.99392", \
            "0.195312, 0.205174, 0.226694, 0.27118, 0.360338, 0.543807, 0.957504, 1.99898" \
          );
        }
      }
      timing () {
        related_pin : "D";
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
            "0.0283738, 0.0315984, 0.0387288, 0.0544818, 0.0895723, 0.168169, 0.345217, 0.744308", \
            "0.0309156, 0.0341648, 0.0413425, 0.0571618, 0.0922983, 0.170946, 0.348003, 0.74711", \
            "0.035482, 0.0387412, 0.0459504, 0.0618243, 0.0970321, 0.175724, 0.352832, 0.751945", \
            "0.0438176, 0.0470319, 0.0541911, 0.0700633, 0.105313, 0.184058, 0.361181, 0.760344", \
            "0.0550044, 0.0593962, 0.0682115, 0.0847465, 0.119933, 0.198665, 0.375826, 0.77499", \
            "0.067739, 0.0736493, 0.0855505, 0.107675, 0.145828, 0.224386, 0.401435, 0.800557", \
            "0.0813807, 0.0891459, 0.104957, 0.134733, 0.185984, 0.269741, 0.446426, 0.845306", \
            "0.0951027, 0.105044, 0.125529, 0.16485, 0.233706, 0.344066, 0.52567, 0.923817", \
            "0.107382, 0.119797, 0.145601, 0.195925, 0.286648, 0.43549, 0.663207, 1.06193", \
            "0.115271, 0.130612, 0.162635, 0.22557, 0.341277, 0.538038, 0.84588, 1.30544" \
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
            "0.0403133, 0.0453866, 0.056856, 0.0825877, 0.139524, 0.260936, 0.526255, 1.12361", \
            "0.0403066, 0.0453847, 0.0568553, 0.0825899, 0.139526, 0.260962, 0.526174, 1.12366", \
            "0.0405815, 0.0454514, 0.0568438, 0.0825897, 0.139525, 0.260935, 0.526228, 1.12367", \
            "0.0443229, 0.0485799, 0.058693, 0.0828672, 0.139528, 0.260937, 0.526179, 1.12371", \
            "0.0553226, 0.0586475, 0.0670523, 0.0881075, 0.140322, 0.260971, 0.526247, 1.12366", \
            "0.0784409, 0.0816357, 0.0887097, 0.104925, 0.149993, 0.261691, 0.526253, 1.12369", \
            "0.112247, 0.116163, 0.124882, 0.142821, 0.179484, 0.276042, 0.526276, 1.12368", \
            "0.16081, 0.165827, 0.176904, 0.199816, 0.24238, 0.32375, 0.543076, 1.12367", \
            "0.226096, 0.232599, 0.247061, 0.277192, 0.333828, 0.428892, 0.614816, 1.13647", \
            "0.316594, 0.324633, 0.342614, 0.381735, 0.457653, 0.587005, 0.791074, 1.23444" \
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
            "0.0691248, 0.0754621, 0.0891169, 0.118164, 0.180366, 0.33606, 0.698192, 1.51591", \
            "0.0715307, 0.0778881, 0.0915898, 0.120717, 0.183015, 0.338599, 0.700792, 1.51854", \
            "0.0757479, 0.0821094, 0.0958436, 0.12505, 0.18746, 0.342962, 0.705252, 1.52305", \
            "0.0828006, 0.0891598, 0.102896, 0.132157, 0.194692, 0.350109, 0.712548, 1.53042", \
            "0.0952562, 0.101496, 0.115128, 0.144391, 0.207049, 0.362285, 0.724962, 1.54295", \
            "0.116587, 0.123147, 0.137088, 0.165992, 0.228681, 0.383582, 0.74659, 1.56484", \
            "0.147377, 0.154897, 0.17068, 0.20272, 0.266658, 0.420999, 0.784437, 1.60297", \
            "0.188655, 0.197985, 0.217444, 0.255972, 0.329226, 0.486751, 0.850704, 1.66967", \
            "0.242507, 0.254227, 0.278772, 0.327424, 0.418139, 0.597017, 0.966657, 1.78627", \
            "0.314455, 0.329157, 0.360049, 0.421562, 0.536662, 0.755483, 1.16773, 1.98997" \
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
            "0.061806, 0.0689171, 0.0847889, 0.120103, 0.20413, 0.418224, 0.901787, 1.99387", \
            "0.0617929, 0.0689065, 0.0847897, 0.120106, 0.20412, 0.418177, 0.901762, 1.99379", \
            "0.0617058, 0.068829, 0.0847594, 0.120099, 0.204128, 0.418226, 0.901789, 1.99383", \
            "0.061253, 0.0685041, 0.0845538, 0.12003, 0.20413, 0.4182, 0.901791, 1.99376", \
            "0.0616915, 0.0686637, 0.0842943, 0.119683, 0.204126, 0.418182, 0.901727, 1.99384", \
            "0.0675504, 0.073759, 0.0882012, 0.121645, 0.204728, 0.418224, 0.901768, 1.99378", \
            "0.0819758, 0.0885118, 0.10269, 0.133028, 0.212194, 0.418452, 0.901775, 1.99386", \
            "0.106116, 0.113479, 0.129068, 0.161424, 0.239058, 0.428677, 0.901797, 1.99381", \
            "0.144144, 0.152808, 0.171055, 0.207812, 0.293597, 0.470571, 0.911796, 1.99391", \
            "0.202962, 0.213571, 0.235738, 0.282059, 0.378837, 0.567554, 0.970172, 1.99938" \
          );
        }
      }
      timing () {
        related_pin : "E";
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
            "0.021133, 0.0244233, 0.0316262, 0.0473923, 0.0824045, 0.160894, 0.337801, 0.736833", \
            "0.0236968, 0.0269782, 0.0342013, 0.0500479, 0.0851524, 0.163698, 0.340666, 0.739687", \
            "0.028439, 0.0316549, 0.0388302, 0.0546976, 0.0898901, 0.168525, 0.345539, 0.74458", \
            "0.0355457, 0.039557, 0.0471771, 0.0629447, 0.0981549, 0.176855, 0.353919, 0.753013", \
            "0.043446, 0.0488741, 0.0593095, 0.0776843, 0.112748, 0.191431, 0.36855, 0.767684", \
            "0.0516317, 0.0589172, 0.0730535, 0.0980122, 0.138632, 0.217092, 0.394136, 0.793249", \
            "0.0596333, 0.0690304, 0.0876171, 0.121143, 0.176328, 0.262422, 0.439053, 0.837945", \
            "0.0665617, 0.078343, 0.102002, 0.145949, 0.220084, 0.334972, 0.518217, 0.916415", \
            "0.0703065, 0.0848532, 0.114371, 0.170104, 0.26739, 0.422572, 0.654964, 1.05448", \
            "0.0669541, 0.0845396, 0.120805, 0.190349, 0.31416, 0.51933, 0.834056, 1.29778" \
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
            "0.0329427, 0.0382433, 0.0500111, 0.0760137, 0.133153, 0.254714, 0.519829, 1.11713", \
            "0.0329481, 0.0382467, 0.0500123, 0.0760114, 0.133154, 0.254702, 0.519926, 1.11721", \
            "0.0346065, 0.0392204, 0.0501565, 0.0760133, 0.133157, 0.254708, 0.519858, 1.11718", \
            "0.0405704, 0.0442998, 0.0535922, 0.0768669, 0.133157, 0.254694, 0.519867, 1.11717", \
            "0.0557602, 0.0574568, 0.0641427, 0.0836532, 0.134522, 0.254695, 0.519926, 1.11718", \
            "0.0796826, 0.0823055, 0.0885819, 0.10271, 0.145607, 0.255789, 0.519841, 1.11718", \
            "0.115088, 0.118186, 0.125684, 0.142474, 0.177157, 0.271374, 0.519908, 1.11712", \
            "0.165324, 0.169155, 0.178587, 0.199934, 0.241508, 0.320791, 0.537628, 1.11722", \
            "0.234207, 0.238874, 0.250585, 0.27812, 0.33315, 0.427488, 0.611324, 1.13037", \
            "0.333619, 0.338806, 0.352444, 0.386167, 0.458559, 0.586205, 0.78945, 1.22979" \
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
            "0.0573605, 0.0637375, 0.077467, 0.106588, 0.168855, 0.320436, 0.682591, 1.50032", \
            "0.0594602, 0.0658587, 0.0796367, 0.108845, 0.171227, 0.322802, 0.685036, 1.5028", \
            "0.0634646, 0.069865, 0.0836582, 0.112947, 0.175451, 0.326965, 0.689311, 1.50714", \
            "0.0708978, 0.077272, 0.0910457, 0.120356, 0.182967, 0.334268, 0.696794, 1.51472", \
            "0.0848795, 0.0909799, 0.104519, 0.133702, 0.196324, 0.347117, 0.709893, 1.52794", \
            "0.110005, 0.116476, 0.129877, 0.157827, 0.220121, 0.369838, 0.732782, 1.551", \
            "0.142445, 0.150567, 0.167417, 0.200399, 0.262753, 0.410204, 0.772996, 1.59129", \
            "0.183911, 0.194018, 0.215179, 0.257005, 0.334403, 0.482471, 0.844049, 1.66196", \
            "0.238313, 0.250782, 0.277011, 0.329385, 0.427696, 0.606187, 0.970292, 1.78631", \
            "0.311692, 0.327032, 0.359455, 0.42445, 0.547568, 0.771095, 1.1948, 2.00622" \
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
            "0.0620139, 0.0690622, 0.0848407, 0.120117, 0.204126, 0.418176, 0.901758, 1.99362", \
            "0.0620114, 0.0690931, 0.0848727, 0.120098, 0.204126, 0.418171, 0.90162, 1.99366", \
            "0.0616912, 0.0689106, 0.0848129, 0.120099, 0.204132, 0.418174, 0.901772, 1.99358", \
            "0.06001, 0.0675132, 0.084266, 0.120021, 0.204095, 0.418169, 0.901783, 1.9938", \
            "0.0610139, 0.0678598, 0.083465, 0.119036, 0.20405, 0.418232, 0.901626, 1.99375", \
            "0.0704107, 0.0763699, 0.0900284, 0.122081, 0.204032, 0.418214, 0.901603, 1.99375", \
            "0.0878019, 0.0951757, 0.110381, 0.13997, 0.215387, 0.41804, 0.901618, 1.9935", \
            "0.1145, 0.123462, 0.14168, 0.177145, 0.252922, 0.433153, 0.901795, 1.99386", \
            "0.155232, 0.166148, 0.18854, 0.231617, 0.319364, 0.493255, 0.916103, 1.99364", \
            "0.218192, 0.23193, 0.259662, 0.312144, 0.416906, 0.616897, 1.00251, 2.00111" \
          );
        }
      }
    }
  }
}
