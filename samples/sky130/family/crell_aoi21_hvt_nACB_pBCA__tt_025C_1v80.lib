/* Written by Crell from its own ngspice runs; header from the kit's Liberty. */
library ("crell_aoi21_hvt_nACB_pBCA__tt_025C_1v80") {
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
  cell ("crell_aoi21_hvt_nACB_pBCA") {
    area : 3.6135;
    cell_leakage_power : 0.00224819;
    leakage_power () {
      value : 8.99067e-05;
      when : "!A&!B&!C";
    }
    leakage_power () {
      value : 0.000144417;
      when : "!A&!B&C";
    }
    leakage_power () {
      value : 0.000161687;
      when : "!A&B&!C";
    }
    leakage_power () {
      value : 0.00559954;
      when : "!A&B&C";
    }
    leakage_power () {
      value : 0.000310588;
      when : "A&!B&!C";
    }
    leakage_power () {
      value : 0.00313284;
      when : "A&!B&C";
    }
    leakage_power () {
      value : 0.00313285;
      when : "A&B&!C";
    }
    leakage_power () {
      value : 0.00541366;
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
      capacitance : 0.00205068;
      rise_capacitance : 0.00203817;
      fall_capacitance : 0.00206319;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : input;
      capacitance : 0.00202529;
      rise_capacitance : 0.00205033;
      fall_capacitance : 0.00200026;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("C") {
      direction : input;
      capacitance : 0.00206631;
      rise_capacitance : 0.00206935;
      fall_capacitance : 0.00206327;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "!(A|(B&C))";
      max_capacitance : 0.0772343;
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
            "0.0898187, 0.0984779, 0.117726, 0.160414, 0.255625, 0.469086, 0.950245, 2.0363", \
            "0.0924712, 0.101153, 0.120464, 0.163276, 0.258658, 0.472259, 0.953536, 2.03963", \
            "0.097545, 0.106228, 0.12556, 0.168463, 0.264042, 0.47786, 0.959246, 2.04549", \
            "0.106727, 0.115376, 0.13468, 0.177596, 0.273299, 0.487358, 0.968983, 2.05528", \
            "0.122103, 0.130695, 0.149898, 0.192723, 0.28843, 0.502673, 0.984546, 2.07106", \
            "0.147356, 0.155958, 0.175104, 0.217776, 0.31335, 0.527627, 1.00974, 2.09649", \
            "0.184401, 0.194515, 0.216043, 0.260269, 0.355773, 0.56999, 1.05224, 2.13923", \
            "0.234812, 0.247401, 0.273691, 0.326321, 0.42894, 0.643385, 1.1258, 2.21309", \
            "0.299618, 0.316499, 0.351146, 0.418024, 0.541722, 0.770744, 1.25386, 2.34164", \
            "0.381196, 0.404068, 0.450944, 0.540387, 0.699188, 0.974163, 1.47695, 2.56581" \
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
            "0.0696623, 0.081183, 0.107162, 0.165677, 0.297538, 0.594676, 1.2652, 2.7794", \
            "0.0696637, 0.0811833, 0.107161, 0.165594, 0.297526, 0.594627, 1.26522, 2.77967", \
            "0.0696716, 0.0811896, 0.107159, 0.165625, 0.297546, 0.594658, 1.26539, 2.77958", \
            "0.0697006, 0.0812056, 0.10715, 0.165598, 0.297507, 0.594616, 1.26522, 2.77956", \
            "0.0700208, 0.0814094, 0.107239, 0.165666, 0.297541, 0.594625, 1.26539, 2.7796", \
            "0.0748114, 0.0853886, 0.109707, 0.166076, 0.297544, 0.594672, 1.26516, 2.77967", \
            "0.0897303, 0.099819, 0.121581, 0.173912, 0.299155, 0.594659, 1.26532, 2.77895", \
            "0.115989, 0.126755, 0.150189, 0.200075, 0.314446, 0.59652, 1.26528, 2.77921", \
            "0.165181, 0.174499, 0.197448, 0.251363, 0.362552, 0.620741, 1.26622, 2.77957", \
            "0.236955, 0.248611, 0.27434, 0.332379, 0.454711, 0.700857, 1.29773, 2.77957" \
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
            "0.0267704, 0.0293159, 0.0348335, 0.0467001, 0.0724421, 0.129212, 0.256216, 0.5421", \
            "0.029593, 0.0321389, 0.0376655, 0.0495408, 0.0752978, 0.132067, 0.259077, 0.54496", \
            "0.034612, 0.0371529, 0.0426746, 0.0545658, 0.0803397, 0.137116, 0.264137, 0.550022", \
            "0.0438518, 0.0462447, 0.0516058, 0.0634384, 0.0892276, 0.146021, 0.273034, 0.558933", \
            "0.0573613, 0.0605145, 0.0669519, 0.0792672, 0.104871, 0.161651, 0.288663, 0.574532", \
            "0.0742343, 0.0784173, 0.0869762, 0.103374, 0.132543, 0.189097, 0.316015, 0.601848", \
            "0.094555, 0.100136, 0.111563, 0.133564, 0.172639, 0.23745, 0.364006, 0.649589", \
            "0.117683, 0.125138, 0.140461, 0.170033, 0.222692, 0.309699, 0.44831, 0.733342", \
            "0.141387, 0.151376, 0.171927, 0.211735, 0.282847, 0.400259, 0.584062, 0.880272", \
            "0.160486, 0.173835, 0.201357, 0.25489, 0.350872, 0.509676, 0.757605, 1.13303" \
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
            "0.0244597, 0.0274871, 0.0342137, 0.0489239, 0.0814461, 0.154807, 0.320914, 0.696298", \
            "0.0240947, 0.0271981, 0.0340293, 0.0488385, 0.0814217, 0.154794, 0.320972, 0.696308", \
            "0.0242312, 0.0271275, 0.0337359, 0.0486697, 0.0813863, 0.154798, 0.320973, 0.696321", \
            "0.027202, 0.0297202, 0.0355311, 0.049067, 0.0812894, 0.154795, 0.320964, 0.696254", \
            "0.0365286, 0.0385553, 0.0429216, 0.0541668, 0.0828083, 0.15478, 0.320972, 0.696328", \
            "0.0507531, 0.0532805, 0.0586827, 0.069409, 0.0928686, 0.157047, 0.320979, 0.696268", \
            "0.0710013, 0.0743097, 0.0812963, 0.0949771, 0.120238, 0.173618, 0.322745, 0.696507", \
            "0.100044, 0.104547, 0.11378, 0.131892, 0.164636, 0.220486, 0.346049, 0.696606", \
            "0.142177, 0.14829, 0.160835, 0.185065, 0.228451, 0.30122, 0.420518, 0.723218", \
            "0.203737, 0.211993, 0.229144, 0.262088, 0.32048, 0.416466, 0.569591, 0.832875" \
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
            "0.0666807, 0.0752311, 0.0942877, 0.136712, 0.231663, 0.444943, 0.926003, 2.01191", \
            "0.0687797, 0.0773916, 0.0965576, 0.13912, 0.234207, 0.44756, 0.92868, 2.01471", \
            "0.0729745, 0.081638, 0.10091, 0.14364, 0.238912, 0.452419, 0.933611, 2.01955", \
            "0.0810889, 0.0897557, 0.109064, 0.151913, 0.247389, 0.461108, 0.942444, 2.02853", \
            "0.096317, 0.104901, 0.124123, 0.166942, 0.26253, 0.476442, 0.957971, 2.04422", \
            "0.123809, 0.132698, 0.15149, 0.194043, 0.289473, 0.503491, 0.985186, 2.07159", \
            "0.162124, 0.173782, 0.197465, 0.242539, 0.33743, 0.551139, 1.03286, 2.11941", \
            "0.212059, 0.227466, 0.258814, 0.318084, 0.422527, 0.635333, 1.11658, 2.20302", \
            "0.277103, 0.297348, 0.338697, 0.417148, 0.554653, 0.784118, 1.26386, 2.3495", \
            "0.364072, 0.389989, 0.443413, 0.546199, 0.728051, 1.02651, 1.52336, 2.60663" \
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
            "0.0695402, 0.0811069, 0.107093, 0.165586, 0.297539, 0.594669, 1.26523, 2.77876", \
            "0.0695039, 0.0810864, 0.107137, 0.165591, 0.297406, 0.59463, 1.2652, 2.77894", \
            "0.0694126, 0.0810288, 0.107112, 0.165585, 0.297543, 0.594621, 1.26529, 2.77881", \
            "0.0690726, 0.0808048, 0.107015, 0.165595, 0.297523, 0.594674, 1.26523, 2.77866", \
            "0.070063, 0.0810711, 0.10656, 0.165539, 0.297534, 0.594608, 1.26528, 2.77938", \
            "0.0796668, 0.0892607, 0.111847, 0.166294, 0.297516, 0.594513, 1.26529, 2.7796", \
            "0.101096, 0.111784, 0.132542, 0.179957, 0.2998, 0.594651, 1.26514, 2.77893", \
            "0.131703, 0.144864, 0.17093, 0.220492, 0.324523, 0.596617, 1.2652, 2.77959", \
            "0.175078, 0.192137, 0.225706, 0.287654, 0.396347, 0.633719, 1.26526, 2.77826", \
            "0.232893, 0.25558, 0.300359, 0.381796, 0.51933, 0.752429, 1.30964, 2.77929" \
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
            "0.0315148, 0.0352551, 0.0435751, 0.0621291, 0.10377, 0.197491, 0.409117, 0.886989", \
            "0.0343006, 0.0381012, 0.0465077, 0.0651484, 0.106853, 0.200626, 0.412251, 0.890192", \
            "0.0386874, 0.0425449, 0.0510511, 0.0698142, 0.111623, 0.205471, 0.417155, 0.895066", \
            "0.0457339, 0.0496912, 0.0583056, 0.0772203, 0.119186, 0.213146, 0.424877, 0.90281", \
            "0.0556037, 0.0603312, 0.070086, 0.0896667, 0.131872, 0.226001, 0.437862, 0.915881", \
            "0.0683954, 0.0744387, 0.0865109, 0.10953, 0.153656, 0.248139, 0.460231, 0.938359", \
            "0.0833093, 0.0914626, 0.107508, 0.13686, 0.188854, 0.286436, 0.499006, 0.977368", \
            "0.0986502, 0.109856, 0.131769, 0.17125, 0.237779, 0.350458, 0.566255, 1.04534", \
            "0.110823, 0.126369, 0.156597, 0.210591, 0.299951, 0.442004, 0.681997, 1.16324", \
            "0.113138, 0.134689, 0.176427, 0.250561, 0.372274, 0.561545, 0.856312, 1.36731" \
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
            "0.0208418, 0.0256325, 0.036463, 0.0609212, 0.116185, 0.240803, 0.522563, 1.15864", \
            "0.0208416, 0.0256339, 0.0364556, 0.0609209, 0.116176, 0.240885, 0.522556, 1.15884", \
            "0.020918, 0.0256664, 0.0364709, 0.0609213, 0.116173, 0.240806, 0.522589, 1.15857", \
            "0.022423, 0.0267679, 0.0369752, 0.0609313, 0.116182, 0.240882, 0.522422, 1.15852", \
            "0.027362, 0.0314436, 0.0404968, 0.0627083, 0.11621, 0.240865, 0.522519, 1.15881", \
            "0.0363662, 0.0406343, 0.0499382, 0.0702533, 0.11961, 0.240879, 0.522442, 1.15861", \
            "0.050994, 0.0559296, 0.0662976, 0.0875348, 0.133032, 0.245498, 0.522439, 1.15851", \
            "0.0732919, 0.0794151, 0.0920696, 0.11649, 0.164276, 0.266505, 0.526972, 1.15888", \
            "0.107122, 0.11488, 0.130816, 0.160989, 0.216008, 0.321244, 0.55655, 1.1613", \
            "0.158583, 0.168481, 0.188748, 0.227163, 0.295395, 0.414977, 0.646339, 1.19767" \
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
            "0.0470288, 0.0558914, 0.0753017, 0.117986, 0.212979, 0.426234, 0.907251, 1.99321", \
            "0.0487563, 0.0576579, 0.077271, 0.120279, 0.215587, 0.429015, 0.910209, 1.99624", \
            "0.0525772, 0.0614645, 0.081133, 0.124411, 0.220126, 0.43392, 0.915262, 2.0014", \
            "0.0606079, 0.069282, 0.0887829, 0.13214, 0.228202, 0.442376, 0.92408, 2.01054", \
            "0.0764455, 0.0845752, 0.103548, 0.146573, 0.24275, 0.457338, 0.939378, 2.02605", \
            "0.0990769, 0.109922, 0.131112, 0.173305, 0.269059, 0.483814, 0.966259, 2.05318", \
            "0.128514, 0.14295, 0.170943, 0.221352, 0.316499, 0.530739, 1.01338, 2.10074", \
            "0.16661, 0.185675, 0.22291, 0.289618, 0.401373, 0.614362, 1.09643, 2.18398", \
            "0.216983, 0.241647, 0.290404, 0.378654, 0.526393, 0.762803, 1.24303, 2.32987", \
            "0.286641, 0.317692, 0.379699, 0.494511, 0.689808, 0.999971, 1.50198, 2.58605" \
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
            "0.0537757, 0.0653612, 0.0913659, 0.149749, 0.281326, 0.577898, 1.24816, 2.76216", \
            "0.0536244, 0.0652789, 0.09136, 0.149748, 0.281336, 0.577993, 1.24818, 2.76224", \
            "0.0533033, 0.0650553, 0.0912436, 0.149742, 0.281345, 0.578148, 1.24815, 2.76226", \
            "0.052987, 0.0643577, 0.090999, 0.14972, 0.28134, 0.578069, 1.24821, 2.76168", \
            "0.0577785, 0.0677095, 0.0915351, 0.149425, 0.281359, 0.578072, 1.24815, 2.76147", \
            "0.0723847, 0.0804629, 0.100673, 0.151989, 0.2812, 0.577876, 1.248, 2.76199", \
            "0.0919686, 0.10325, 0.125925, 0.169542, 0.28514, 0.577889, 1.24839, 2.76221", \
            "0.121169, 0.13524, 0.162757, 0.213764, 0.313934, 0.580975, 1.24816, 2.76194", \
            "0.161193, 0.17959, 0.21548, 0.279581, 0.389852, 0.621628, 1.24869, 2.76191", \
            "0.216127, 0.239834, 0.286732, 0.371604, 0.511867, 0.745038, 1.29605, 2.76185" \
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
            "0.0254132, 0.0292054, 0.0375932, 0.0561981, 0.0978739, 0.191624, 0.403268, 0.881126", \
            "0.0278732, 0.0317196, 0.0402023, 0.0589157, 0.100687, 0.194494, 0.406162, 0.88403", \
            "0.0322968, 0.0361784, 0.0447513, 0.063593, 0.10548, 0.199367, 0.411071, 0.889018", \
            "0.0400107, 0.0442254, 0.0527802, 0.0717252, 0.11375, 0.207742, 0.419508, 0.897451", \
            "0.0497017, 0.0553244, 0.06623, 0.0860794, 0.128178, 0.222283, 0.434143, 0.912144", \
            "0.0608599, 0.0683692, 0.0829562, 0.109061, 0.153609, 0.247692, 0.459605, 0.937667", \
            "0.0729648, 0.0830271, 0.102495, 0.137318, 0.195261, 0.292404, 0.504117, 0.98216", \
            "0.0846236, 0.0979819, 0.124009, 0.170419, 0.247548, 0.369343, 0.582377, 1.05998", \
            "0.0927096, 0.110416, 0.144873, 0.206738, 0.309679, 0.471477, 0.720329, 1.19657", \
            "0.0910408, 0.114421, 0.159901, 0.241908, 0.378771, 0.594166, 0.923967, 1.43688" \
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
            "0.0208275, 0.0256231, 0.0364625, 0.0609214, 0.116182, 0.240804, 0.522488, 1.15856", \
            "0.0208168, 0.0256157, 0.0364591, 0.0609026, 0.116186, 0.240822, 0.522575, 1.15851", \
            "0.0209719, 0.0255869, 0.0364444, 0.0609182, 0.116185, 0.240794, 0.522393, 1.15856", \
            "0.024088, 0.0279779, 0.0374763, 0.0608855, 0.116182, 0.240805, 0.522374, 1.15841", \
            "0.0315292, 0.0357582, 0.0439683, 0.0641626, 0.116259, 0.24082, 0.52248, 1.15863", \
            "0.0427794, 0.0478404, 0.0579419, 0.0770887, 0.121975, 0.240789, 0.522479, 1.15882", \
            "0.0596775, 0.0661571, 0.0787779, 0.102039, 0.144234, 0.248381, 0.52244, 1.15878", \
            "0.0841417, 0.0927209, 0.109263, 0.13883, 0.189882, 0.282816, 0.529131, 1.15854", \
            "0.119846, 0.131166, 0.153107, 0.191995, 0.257008, 0.364855, 0.57776, 1.16122", \
            "0.173122, 0.188047, 0.217014, 0.26837, 0.353785, 0.489898, 0.71507, 1.21984" \
          );
        }
      }
    }
  }
}
