/* Written by Crell from its own ngspice runs; header from the kit's Liberty. */
library ("crell_oai21_t1__tt_025C_1v80") {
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
  cell ("crell_oai21_t1") {
    area : 3.6135;
    cell_leakage_power : 1.52445;
    leakage_power () {
      value : 1.19317e-05;
      when : "!A&!B&!C";
    }
    leakage_power () {
      value : 6.59828e-05;
      when : "!A&!B&C";
    }
    leakage_power () {
      value : 6.59829e-05;
      when : "!A&B&!C";
    }
    leakage_power () {
      value : 6.71083e-05;
      when : "!A&B&C";
    }
    leakage_power () {
      value : 0.000161687;
      when : "A&!B&!C";
    }
    leakage_power () {
      value : 4.05693;
      when : "A&!B&C";
    }
    leakage_power () {
      value : 5.38171;
      when : "A&B&!C";
    }
    leakage_power () {
      value : 2.75656;
      when : "A&B&C";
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
      capacitance : 0.00212632;
      rise_capacitance : 0.00215944;
      fall_capacitance : 0.00209319;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : input;
      capacitance : 0.00215668;
      rise_capacitance : 0.00215899;
      fall_capacitance : 0.00215436;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("C") {
      direction : input;
      capacitance : 0.00214403;
      rise_capacitance : 0.00213601;
      fall_capacitance : 0.00215206;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "!(A&(B|C))";
      max_capacitance : 0.0953306;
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
            "0.0327213, 0.0359452, 0.0430867, 0.0588486, 0.0938814, 0.172266, 0.348768, 0.746916", \
            "0.0351876, 0.0384311, 0.0456059, 0.0614178, 0.0965053, 0.174931, 0.351442, 0.749619", \
            "0.0397151, 0.0429629, 0.0501562, 0.0660103, 0.101158, 0.179639, 0.356186, 0.754419", \
            "0.0480305, 0.0512406, 0.0583939, 0.0742261, 0.109389, 0.187917, 0.364518, 0.762779", \
            "0.0609784, 0.0649512, 0.073054, 0.0889634, 0.12401, 0.202493, 0.379108, 0.777347", \
            "0.0762306, 0.0815629, 0.0924482, 0.113123, 0.150028, 0.228241, 0.404724, 0.802964", \
            "0.0929949, 0.100115, 0.114717, 0.14262, 0.191557, 0.273808, 0.449781, 0.84773", \
            "0.11022, 0.119433, 0.138569, 0.175722, 0.24174, 0.349294, 0.529317, 0.926374", \
            "0.126647, 0.138256, 0.16255, 0.210444, 0.297874, 0.443034, 0.667709, 1.06492", \
            "0.14002, 0.154433, 0.184693, 0.244784, 0.356733, 0.549121, 0.852634, 1.30918" \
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
            "0.040285, 0.0449612, 0.055476, 0.0788906, 0.130974, 0.248079, 0.512389, 1.11024", \
            "0.0402593, 0.0449464, 0.0554731, 0.0788858, 0.130981, 0.248079, 0.512677, 1.11033", \
            "0.0403314, 0.0448836, 0.055433, 0.0788873, 0.130972, 0.248075, 0.51267, 1.11031", \
            "0.0435715, 0.047595, 0.0569406, 0.0790664, 0.13097, 0.248069, 0.51263, 1.11032", \
            "0.05352, 0.0568007, 0.0647176, 0.0839215, 0.131656, 0.248073, 0.512651, 1.11034", \
            "0.0731907, 0.0767443, 0.0841999, 0.099893, 0.14091, 0.248725, 0.512655, 1.11028", \
            "0.0999637, 0.104765, 0.114595, 0.133599, 0.169468, 0.262616, 0.512417, 1.10978", \
            "0.135883, 0.14247, 0.156036, 0.181931, 0.227464, 0.309454, 0.52908, 1.11032", \
            "0.184481, 0.193185, 0.211343, 0.247127, 0.309926, 0.411152, 0.599848, 1.12274", \
            "0.253271, 0.264067, 0.287514, 0.334483, 0.42054, 0.5605, 0.773499, 1.21966" \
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
            "0.0439282, 0.0480022, 0.0568971, 0.076205, 0.11861, 0.212935, 0.42495, 0.903034", \
            "0.0466514, 0.050745, 0.0596777, 0.0790525, 0.121529, 0.215907, 0.427948, 0.906068", \
            "0.0512276, 0.0553414, 0.0643119, 0.0837618, 0.12633, 0.220793, 0.432883, 0.911028", \
            "0.0586478, 0.0627526, 0.0717401, 0.0912607, 0.133944, 0.228525, 0.440695, 0.91886", \
            "0.0709404, 0.075228, 0.0842873, 0.103813, 0.146627, 0.241365, 0.453668, 0.931938", \
            "0.0883982, 0.0933976, 0.103878, 0.125178, 0.168495, 0.263467, 0.475968, 0.954384", \
            "0.111481, 0.117821, 0.130898, 0.1565, 0.205345, 0.301861, 0.514737, 0.993348", \
            "0.140589, 0.148862, 0.16591, 0.19886, 0.258858, 0.367285, 0.582203, 1.06132", \
            "0.177099, 0.187965, 0.210336, 0.253487, 0.331126, 0.463883, 0.698983, 1.1796", \
            "0.223959, 0.238113, 0.267305, 0.32373, 0.425027, 0.595929, 0.878714, 1.385" \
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
            "0.031399, 0.0362562, 0.0471652, 0.0716823, 0.127001, 0.251813, 0.533638, 1.17026", \
            "0.0313927, 0.0362468, 0.0471631, 0.0716835, 0.127004, 0.251811, 0.533657, 1.17019", \
            "0.0313524, 0.0362245, 0.0471413, 0.0716809, 0.127004, 0.251773, 0.533723, 1.17024", \
            "0.0315478, 0.0362918, 0.0470797, 0.0716433, 0.127002, 0.251742, 0.533715, 1.1701", \
            "0.0347867, 0.039058, 0.0490706, 0.0724081, 0.12698, 0.251746, 0.533762, 1.17024", \
            "0.0432755, 0.0475809, 0.057051, 0.0780132, 0.129252, 0.251729, 0.533716, 1.17023", \
            "0.0577364, 0.0624875, 0.072601, 0.0941282, 0.140588, 0.255501, 0.533576, 1.17024", \
            "0.0806464, 0.0862279, 0.0979761, 0.12191, 0.17013, 0.2744, 0.537549, 1.17011", \
            "0.119542, 0.124976, 0.13746, 0.16563, 0.219711, 0.326466, 0.565129, 1.1722", \
            "0.179765, 0.1863, 0.200992, 0.232757, 0.297113, 0.415911, 0.650975, 1.20683" \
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
            "0.0361262, 0.0428714, 0.0576781, 0.0901547, 0.162361, 0.324343, 0.689674, 1.51453", \
            "0.0375083, 0.0442785, 0.0591949, 0.0918993, 0.16436, 0.326503, 0.691931, 1.51683", \
            "0.0407015, 0.0473785, 0.0622635, 0.0951045, 0.167831, 0.330203, 0.69582, 1.52075", \
            "0.0475456, 0.0539069, 0.0685024, 0.101221, 0.174087, 0.336726, 0.702518, 1.52758", \
            "0.0576723, 0.0655151, 0.0808205, 0.112935, 0.185551, 0.348286, 0.714302, 1.53946", \
            "0.0687999, 0.0789587, 0.0988541, 0.135073, 0.206735, 0.369064, 0.73507, 1.56041", \
            "0.080575, 0.0935186, 0.11911, 0.165914, 0.245697, 0.406628, 0.771949, 1.59703", \
            "0.0929984, 0.108882, 0.14084, 0.200741, 0.303879, 0.474787, 0.837862, 1.6619", \
            "0.106052, 0.125219, 0.164072, 0.238136, 0.370223, 0.587236, 0.95638, 1.77694", \
            "0.118236, 0.141526, 0.188531, 0.278479, 0.442162, 0.721349, 1.16663, 1.98239" \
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
            "0.0424623, 0.0515623, 0.0720284, 0.118166, 0.222119, 0.457049, 0.987422, 2.18505", \
            "0.0423568, 0.0514823, 0.0720488, 0.118149, 0.222245, 0.457037, 0.987396, 2.18526", \
            "0.041956, 0.051261, 0.0719718, 0.118176, 0.222272, 0.456978, 0.987431, 2.1853", \
            "0.0447712, 0.0527307, 0.0719551, 0.118077, 0.22222, 0.457043, 0.98741, 2.18531", \
            "0.0543073, 0.0610123, 0.0775732, 0.119143, 0.222268, 0.456719, 0.987417, 2.1849", \
            "0.0681739, 0.0773465, 0.0941409, 0.130161, 0.223846, 0.456734, 0.987439, 2.18524", \
            "0.0860015, 0.0972584, 0.119375, 0.159421, 0.24135, 0.458131, 0.987386, 2.18473", \
            "0.111224, 0.125072, 0.152773, 0.203595, 0.290471, 0.482182, 0.987473, 2.18513", \
            "0.148682, 0.164885, 0.19846, 0.262515, 0.373105, 0.560102, 1.01267, 2.18537", \
            "0.207449, 0.22606, 0.26516, 0.342457, 0.482947, 0.714265, 1.129, 2.20131" \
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
            "0.0253014, 0.0291326, 0.0375926, 0.0562844, 0.0980319, 0.191826, 0.403485, 0.88134", \
            "0.0276697, 0.0315598, 0.0401242, 0.0589458, 0.100814, 0.194677, 0.40637, 0.88431", \
            "0.0320044, 0.0359104, 0.0445476, 0.0635127, 0.105525, 0.199512, 0.411252, 0.889209", \
            "0.0397236, 0.0439169, 0.0524693, 0.0715147, 0.113676, 0.207798, 0.419662, 0.897663", \
            "0.0495045, 0.0550779, 0.0659541, 0.0857922, 0.128004, 0.222247, 0.434198, 0.912225", \
            "0.0613724, 0.0687225, 0.0830467, 0.108951, 0.153416, 0.247609, 0.459605, 0.937694", \
            "0.0760928, 0.0855835, 0.104185, 0.138085, 0.195447, 0.29239, 0.504143, 0.982214", \
            "0.0943331, 0.10658, 0.130688, 0.17451, 0.249381, 0.369927, 0.582618, 1.06014", \
            "0.116656, 0.132447, 0.163583, 0.220153, 0.31692, 0.474522, 0.721384, 1.19717", \
            "0.143367, 0.163729, 0.203784, 0.277064, 0.402033, 0.605922, 0.928419, 1.43874" \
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
            "0.0206104, 0.0254264, 0.0362888, 0.0607684, 0.116037, 0.240743, 0.522426, 1.15833", \
            "0.0205736, 0.0254068, 0.0362861, 0.0607565, 0.116045, 0.240714, 0.522323, 1.15877", \
            "0.0206573, 0.0253027, 0.0362317, 0.060762, 0.116037, 0.240741, 0.522274, 1.15864", \
            "0.023723, 0.0276548, 0.0372036, 0.0606796, 0.116013, 0.240665, 0.522483, 1.15879", \
            "0.0310517, 0.0353485, 0.0436787, 0.0638626, 0.116062, 0.240668, 0.522324, 1.15827", \
            "0.0417986, 0.0469914, 0.0573182, 0.0766761, 0.121706, 0.240705, 0.522311, 1.15825", \
            "0.0581121, 0.0645409, 0.0772277, 0.100902, 0.143637, 0.24804, 0.522327, 1.15842", \
            "0.0830474, 0.0911429, 0.106917, 0.13624, 0.187993, 0.282082, 0.528719, 1.15836", \
            "0.121503, 0.131826, 0.151973, 0.188504, 0.252528, 0.362098, 0.576632, 1.16132", \
            "0.181492, 0.194756, 0.220735, 0.267406, 0.347197, 0.48267, 0.711063, 1.21835" \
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
            "0.049574, 0.0561875, 0.0707953, 0.103081, 0.175163, 0.337064, 0.702391, 1.52718", \
            "0.0517802, 0.0584466, 0.0731765, 0.105664, 0.177941, 0.339954, 0.705356, 1.53022", \
            "0.0555979, 0.0622605, 0.0770479, 0.109709, 0.18222, 0.344469, 0.709974, 1.53484", \
            "0.0619019, 0.0685104, 0.0832384, 0.115947, 0.188703, 0.351194, 0.716886, 1.54188", \
            "0.0712082, 0.0785868, 0.0935501, 0.12618, 0.199034, 0.36183, 0.727757, 1.55294", \
            "0.0813565, 0.0901943, 0.10829, 0.143849, 0.216713, 0.379735, 0.746006, 1.57144", \
            "0.0918651, 0.103132, 0.125561, 0.168206, 0.247856, 0.410978, 0.777634, 1.60342", \
            "0.102071, 0.116425, 0.144979, 0.198066, 0.293215, 0.466248, 0.833046, 1.65914", \
            "0.113683, 0.131317, 0.166689, 0.233077, 0.350353, 0.554183, 0.930698, 1.75687", \
            "0.12485, 0.146637, 0.190304, 0.272483, 0.418573, 0.667504, 1.09776, 1.92865" \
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
            "0.042638, 0.051675, 0.0720637, 0.118157, 0.222243, 0.457049, 0.987427, 2.18532", \
            "0.0426667, 0.051683, 0.0720546, 0.118175, 0.222262, 0.457048, 0.987427, 2.18532", \
            "0.0427129, 0.051714, 0.0720586, 0.118176, 0.222168, 0.457023, 0.987418, 2.18525", \
            "0.0435486, 0.0521453, 0.0722157, 0.118188, 0.222244, 0.457038, 0.987412, 2.18529", \
            "0.0492136, 0.0568523, 0.0751648, 0.118739, 0.222281, 0.457031, 0.98743, 2.18532", \
            "0.0621144, 0.0696755, 0.0857745, 0.125448, 0.22351, 0.457064, 0.98744, 2.18531", \
            "0.0819381, 0.090015, 0.107593, 0.145461, 0.234668, 0.458111, 0.987409, 2.18527", \
            "0.110303, 0.11963, 0.139846, 0.18162, 0.26785, 0.473925, 0.987524, 2.1853", \
            "0.149187, 0.16014, 0.184074, 0.23361, 0.330466, 0.525297, 1.00573, 2.18541", \
            "0.205466, 0.218046, 0.245905, 0.304677, 0.41971, 0.635577, 1.08012, 2.19893" \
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
            "0.0352572, 0.0392658, 0.048051, 0.06723, 0.109518, 0.20377, 0.415741, 0.893825", \
            "0.0376031, 0.0416299, 0.0504461, 0.0696587, 0.111979, 0.206252, 0.418243, 0.896289", \
            "0.0419529, 0.0460044, 0.0548659, 0.0741365, 0.116513, 0.210825, 0.422829, 0.900936", \
            "0.049979, 0.0540035, 0.0628711, 0.0821964, 0.124641, 0.219008, 0.431049, 0.90917", \
            "0.0638621, 0.068355, 0.0774856, 0.0966215, 0.139071, 0.233477, 0.445562, 0.923705", \
            "0.0815439, 0.0873872, 0.0992984, 0.121957, 0.164676, 0.258978, 0.471015, 0.949137", \
            "0.103571, 0.111121, 0.126603, 0.156213, 0.208814, 0.303976, 0.51571, 0.993686", \
            "0.131303, 0.140963, 0.160853, 0.199202, 0.26789, 0.382745, 0.594405, 1.07181", \
            "0.166597, 0.178919, 0.204341, 0.253478, 0.342255, 0.492187, 0.733308, 1.20898", \
            "0.211971, 0.227686, 0.260051, 0.322829, 0.43655, 0.630334, 0.944644, 1.45075" \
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
            "0.0315038, 0.0363208, 0.0471971, 0.0716742, 0.126997, 0.251732, 0.533633, 1.17008", \
            "0.0314722, 0.036314, 0.0471902, 0.0716903, 0.127003, 0.25181, 0.533587, 1.16997", \
            "0.0312034, 0.0361697, 0.0471521, 0.0716905, 0.126996, 0.251759, 0.533547, 1.17019", \
            "0.0320914, 0.0366332, 0.0471337, 0.0716145, 0.126991, 0.251813, 0.533659, 1.17024", \
            "0.0384007, 0.0422313, 0.0512945, 0.0732422, 0.126962, 0.251746, 0.533545, 1.17026", \
            "0.0500802, 0.0548003, 0.064495, 0.0836506, 0.131057, 0.251746, 0.533631, 1.17004", \
            "0.0674336, 0.0733798, 0.0852909, 0.10796, 0.150676, 0.257801, 0.533753, 1.17023", \
            "0.0930258, 0.100581, 0.115691, 0.144009, 0.194728, 0.289732, 0.539246, 1.1703", \
            "0.131019, 0.140816, 0.160223, 0.196327, 0.259853, 0.368573, 0.585117, 1.17215", \
            "0.18828, 0.201293, 0.226819, 0.273319, 0.35376, 0.489098, 0.717084, 1.22872" \
          );
        }
      }
    }
  }
}
