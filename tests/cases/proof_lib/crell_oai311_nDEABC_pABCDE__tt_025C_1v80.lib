/* Written by Crell from its own ngspice runs; header from the kit's Liberty. */
library ("crell_oai311_nDEABC_pABCDE__tt_025C_1v80") {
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
  cell ("crell_oai311_nDEABC_pABCDE") {
    area : 5.7816;
    cell_leakage_power : 1.35029;
    leakage_power () {
      value : 7.50221e-06;
      when : "!A&!B&!C&!D&!E";
    }
    leakage_power () {
      value : 1.66618e-05;
      when : "!A&!B&!C&!D&E";
    }
    leakage_power () {
      value : 1.68153e-05;
      when : "!A&!B&!C&D&!E";
    }
    leakage_power () {
      value : 0.000125061;
      when : "!A&!B&!C&D&E";
    }
    leakage_power () {
      value : 9.06297e-06;
      when : "!A&!B&C&!D&!E";
    }
    leakage_power () {
      value : 8.08437e-05;
      when : "!A&!B&C&!D&E";
    }
    leakage_power () {
      value : 6.35737e-05;
      when : "!A&!B&C&D&!E";
    }
    leakage_power () {
      value : 6.63759;
      when : "!A&!B&C&D&E";
    }
    leakage_power () {
      value : 9.06297e-06;
      when : "!A&B&!C&!D&!E";
    }
    leakage_power () {
      value : 8.08437e-05;
      when : "!A&B&!C&!D&E";
    }
    leakage_power () {
      value : 6.35731e-05;
      when : "!A&B&!C&D&!E";
    }
    leakage_power () {
      value : 6.74775;
      when : "!A&B&!C&D&E";
    }
    leakage_power () {
      value : 9.06295e-06;
      when : "!A&B&C&!D&!E";
    }
    leakage_power () {
      value : 8.08437e-05;
      when : "!A&B&C&!D&E";
    }
    leakage_power () {
      value : 6.35738e-05;
      when : "!A&B&C&D&!E";
    }
    leakage_power () {
      value : 5.44207;
      when : "!A&B&C&D&E";
    }
    leakage_power () {
      value : 9.06296e-06;
      when : "A&!B&!C&!D&!E";
    }
    leakage_power () {
      value : 8.08437e-05;
      when : "A&!B&!C&!D&E";
    }
    leakage_power () {
      value : 6.35738e-05;
      when : "A&!B&!C&D&!E";
    }
    leakage_power () {
      value : 8.07227;
      when : "A&!B&!C&D&E";
    }
    leakage_power () {
      value : 9.06299e-06;
      when : "A&!B&C&!D&!E";
    }
    leakage_power () {
      value : 8.08437e-05;
      when : "A&!B&C&!D&E";
    }
    leakage_power () {
      value : 6.35739e-05;
      when : "A&!B&C&D&!E";
    }
    leakage_power () {
      value : 5.44751;
      when : "A&!B&C&D&E";
    }
    leakage_power () {
      value : 9.06298e-06;
      when : "A&B&!C&!D&!E";
    }
    leakage_power () {
      value : 8.08437e-05;
      when : "A&B&!C&!D&E";
    }
    leakage_power () {
      value : 6.35739e-05;
      when : "A&B&!C&D&!E";
    }
    leakage_power () {
      value : 5.44751;
      when : "A&B&!C&D&E";
    }
    leakage_power () {
      value : 9.063e-06;
      when : "A&B&C&!D&!E";
    }
    leakage_power () {
      value : 8.08437e-05;
      when : "A&B&C&!D&E";
    }
    leakage_power () {
      value : 6.35738e-05;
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
      capacitance : 0.00210919;
      rise_capacitance : 0.00213663;
      fall_capacitance : 0.00208174;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : input;
      capacitance : 0.00195786;
      rise_capacitance : 0.00197092;
      fall_capacitance : 0.0019448;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("C") {
      direction : input;
      capacitance : 0.00177234;
      rise_capacitance : 0.00177971;
      fall_capacitance : 0.00176497;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("D") {
      direction : input;
      capacitance : 0.00215979;
      rise_capacitance : 0.00215854;
      fall_capacitance : 0.00216104;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("E") {
      direction : input;
      capacitance : 0.00211717;
      rise_capacitance : 0.00213928;
      fall_capacitance : 0.00209507;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "!(D&E&(A|B|C))";
      max_capacitance : 0.0609413;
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
            "0.0968934, 0.107309, 0.130327, 0.180905, 0.292666, 0.541564, 1.10067, 2.36075", \
            "0.0980827, 0.108542, 0.131618, 0.182273, 0.294095, 0.543037, 1.10215, 2.36221", \
            "0.100628, 0.111142, 0.134314, 0.185094, 0.297046, 0.546079, 1.10523, 2.36537", \
            "0.10579, 0.116335, 0.13957, 0.190477, 0.302593, 0.551773, 1.11105, 2.37122", \
            "0.116014, 0.126527, 0.149706, 0.200564, 0.312721, 0.562009, 1.12137, 2.38161", \
            "0.136387, 0.146184, 0.168984, 0.21948, 0.331229, 0.5803, 1.13961, 2.39985", \
            "0.169077, 0.180727, 0.205169, 0.254737, 0.365293, 0.613269, 1.17196, 2.43189", \
            "0.207387, 0.221925, 0.252385, 0.31309, 0.42803, 0.673314, 1.22981, 2.48854", \
            "0.25091, 0.26872, 0.306428, 0.382265, 0.525465, 0.78309, 1.33433, 2.58934", \
            "0.301717, 0.323101, 0.368502, 0.461035, 0.639272, 0.958908, 1.52453, 2.77023" \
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
            "0.117648, 0.131289, 0.162135, 0.231688, 0.388715, 0.74217, 1.54121, 3.34383", \
            "0.117558, 0.131277, 0.162143, 0.231664, 0.388715, 0.742401, 1.54106, 3.34323", \
            "0.117508, 0.131249, 0.162123, 0.23168, 0.388516, 0.742604, 1.54117, 3.34389", \
            "0.117099, 0.131019, 0.162014, 0.231688, 0.388462, 0.74239, 1.5411, 3.34353", \
            "0.115329, 0.12912, 0.16066, 0.231529, 0.388552, 0.742135, 1.54126, 3.34355", \
            "0.121841, 0.13438, 0.16325, 0.230722, 0.388493, 0.742217, 1.54125, 3.34354", \
            "0.143744, 0.15532, 0.181907, 0.24301, 0.389954, 0.742609, 1.54117, 3.34391", \
            "0.171323, 0.18709, 0.219983, 0.283213, 0.416517, 0.74513, 1.54129, 3.34384", \
            "0.211978, 0.231297, 0.271137, 0.34858, 0.491416, 0.789053, 1.54217, 3.34342", \
            "0.267946, 0.291464, 0.340106, 0.435609, 0.610561, 0.918677, 1.60079, 3.34406" \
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
            "0.0543618, 0.0597194, 0.0716198, 0.0980587, 0.157267, 0.290427, 0.590988, 1.26967", \
            "0.0571331, 0.0625712, 0.0746024, 0.101205, 0.160548, 0.293801, 0.594409, 1.27312", \
            "0.0616741, 0.067204, 0.0793948, 0.106206, 0.165757, 0.299138, 0.599832, 1.27858", \
            "0.0687148, 0.0743149, 0.0866577, 0.113715, 0.173535, 0.30713, 0.607947, 1.28674", \
            "0.0795276, 0.0852525, 0.097721, 0.125, 0.185139, 0.319023, 0.620021, 1.29893", \
            "0.0942251, 0.100618, 0.114266, 0.142724, 0.203194, 0.33743, 0.638706, 1.31776", \
            "0.113639, 0.121207, 0.136946, 0.168801, 0.233025, 0.367789, 0.669473, 1.34879", \
            "0.137295, 0.147126, 0.167055, 0.205326, 0.277918, 0.420017, 0.72221, 1.40196", \
            "0.163044, 0.176502, 0.203389, 0.253405, 0.341797, 0.501808, 0.814076, 1.49438", \
            "0.186997, 0.205869, 0.243122, 0.31112, 0.426879, 0.619474, 0.965783, 1.65551" \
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
            "0.0317634, 0.0386168, 0.0541316, 0.0890631, 0.167945, 0.345784, 0.747575, 1.65488", \
            "0.0317596, 0.0386244, 0.0541317, 0.0890741, 0.167941, 0.345735, 0.747568, 1.65488", \
            "0.0317924, 0.0386252, 0.0541301, 0.0890752, 0.167951, 0.345775, 0.747561, 1.65488", \
            "0.0319964, 0.0387585, 0.0541769, 0.0890846, 0.167945, 0.345816, 0.747513, 1.6549", \
            "0.034206, 0.040502, 0.0551917, 0.0892678, 0.167952, 0.345804, 0.74757, 1.65487", \
            "0.0403563, 0.0465144, 0.0604215, 0.0924514, 0.168654, 0.345776, 0.747499, 1.65488", \
            "0.0519963, 0.0581406, 0.0720454, 0.103324, 0.174891, 0.346854, 0.74759, 1.65485", \
            "0.073419, 0.0798795, 0.0940323, 0.125208, 0.194981, 0.356951, 0.748161, 1.65492", \
            "0.10981, 0.117053, 0.132689, 0.165205, 0.2348, 0.390815, 0.762111, 1.65504", \
            "0.169483, 0.177856, 0.195901, 0.232894, 0.306495, 0.461909, 0.813332, 1.66975" \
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
            "0.126727, 0.137125, 0.160113, 0.210662, 0.322393, 0.571258, 1.1303, 2.39026", \
            "0.128487, 0.138895, 0.161899, 0.212469, 0.324215, 0.573088, 1.13214, 2.39214", \
            "0.131959, 0.142393, 0.165436, 0.216056, 0.327855, 0.576761, 1.13583, 2.39588", \
            "0.137933, 0.148396, 0.171499, 0.222203, 0.33409, 0.58307, 1.14219, 2.40225", \
            "0.147806, 0.158288, 0.181437, 0.232217, 0.344232, 0.593326, 1.15253, 2.41262", \
            "0.164773, 0.175231, 0.19838, 0.249248, 0.361404, 0.610698, 1.17001, 2.43017", \
            "0.189946, 0.20177, 0.227069, 0.278982, 0.391328, 0.640863, 1.20045, 2.46079", \
            "0.221114, 0.235041, 0.26459, 0.32488, 0.444095, 0.693961, 1.25382, 2.51435", \
            "0.258805, 0.275856, 0.311768, 0.38407, 0.52352, 0.787997, 1.34791, 2.60839", \
            "0.304357, 0.324937, 0.368563, 0.456821, 0.625533, 0.934868, 1.5143, 2.77397" \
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
            "0.117716, 0.131342, 0.162178, 0.231699, 0.388721, 0.742604, 1.54137, 3.34391", \
            "0.117694, 0.131348, 0.162137, 0.231712, 0.388718, 0.74264, 1.54135, 3.34392", \
            "0.117705, 0.131343, 0.162177, 0.231719, 0.388691, 0.742457, 1.54125, 3.3439", \
            "0.117699, 0.131346, 0.162174, 0.231706, 0.388628, 0.742618, 1.54119, 3.3437", \
            "0.117791, 0.131376, 0.162198, 0.231719, 0.388705, 0.742627, 1.54121, 3.34387", \
            "0.122654, 0.135485, 0.164691, 0.23199, 0.388708, 0.742458, 1.54122, 3.34396", \
            "0.13941, 0.150893, 0.177696, 0.241207, 0.39095, 0.742605, 1.54136, 3.34391", \
            "0.170541, 0.183417, 0.211683, 0.271026, 0.409307, 0.745704, 1.54135, 3.3439", \
            "0.21602, 0.230948, 0.263181, 0.329724, 0.465634, 0.775717, 1.5428, 3.3438", \
            "0.276537, 0.29479, 0.333788, 0.413051, 0.567432, 0.870767, 1.58297, 3.34405" \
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
            "0.0771926, 0.0831718, 0.0963987, 0.125547, 0.190238, 0.334872, 0.660515, 1.39523", \
            "0.0800856, 0.0860856, 0.0993394, 0.128524, 0.193244, 0.337897, 0.663566, 1.39821", \
            "0.084906, 0.0909447, 0.104267, 0.133532, 0.19833, 0.343039, 0.66871, 1.40344", \
            "0.0925202, 0.0986166, 0.112041, 0.141452, 0.206398, 0.351213, 0.67696, 1.41171", \
            "0.10442, 0.110566, 0.1241, 0.15369, 0.218861, 0.363865, 0.689719, 1.42452", \
            "0.123057, 0.129504, 0.143389, 0.173142, 0.238564, 0.383838, 0.709899, 1.44476", \
            "0.149214, 0.156502, 0.172096, 0.204575, 0.271453, 0.417062, 0.743434, 1.47857", \
            "0.18422, 0.193165, 0.211922, 0.249748, 0.324669, 0.474352, 0.801168, 1.53655", \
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
            "0.0516403, 0.0591252, 0.0759889, 0.113885, 0.199409, 0.392117, 0.827173, 1.8094", \
            "0.0516409, 0.0591238, 0.0759879, 0.113889, 0.199411, 0.392107, 0.827147, 1.80901", \
            "0.05164, 0.0591175, 0.0759804, 0.11389, 0.199408, 0.392118, 0.827159, 1.8093", \
            "0.0516394, 0.059104, 0.0759847, 0.113906, 0.199408, 0.392109, 0.827167, 1.80926", \
            "0.0522646, 0.0595519, 0.076122, 0.113894, 0.199401, 0.39212, 0.826909, 1.80929", \
            "0.0570466, 0.0637991, 0.0794363, 0.115639, 0.199515, 0.392107, 0.827134, 1.80927", \
            "0.0687577, 0.0755965, 0.0908572, 0.124663, 0.20423, 0.392381, 0.827157, 1.80943", \
            "0.0905585, 0.0976975, 0.113391, 0.147627, 0.222779, 0.40065, 0.827191, 1.80924", \
            "0.127553, 0.135627, 0.152922, 0.188985, 0.265404, 0.432825, 0.838166, 1.80937", \
            "0.186782, 0.196444, 0.216916, 0.258126, 0.339742, 0.509582, 0.88748, 1.81946" \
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
            "0.136519, 0.146919, 0.169905, 0.220451, 0.332185, 0.581063, 1.14014, 2.40021", \
            "0.139051, 0.14946, 0.172456, 0.223018, 0.334762, 0.583646, 1.14273, 2.40276", \
            "0.143266, 0.153692, 0.176718, 0.227316, 0.339101, 0.588004, 1.14712, 2.40723", \
            "0.149773, 0.160217, 0.183288, 0.23395, 0.345802, 0.594766, 1.1539, 2.41402", \
            "0.159613, 0.170074, 0.193173, 0.243907, 0.355854, 0.604905, 1.1641, 2.42425", \
            "0.174584, 0.185016, 0.208117, 0.258868, 0.370895, 0.620055, 1.17934, 2.43955", \
            "0.195577, 0.206784, 0.231057, 0.28229, 0.394345, 0.643608, 1.20304, 2.46332", \
            "0.218124, 0.230949, 0.258478, 0.315808, 0.433042, 0.682585, 1.2422, 2.50266", \
            "0.239767, 0.255021, 0.287526, 0.35424, 0.487233, 0.749867, 1.30972, 2.57024", \
            "0.260531, 0.279017, 0.318109, 0.397337, 0.55223, 0.849306, 1.42884, 2.68872" \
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
            "0.117705, 0.131344, 0.162177, 0.231718, 0.388719, 0.742583, 1.54136, 3.3439", \
            "0.117716, 0.131346, 0.162176, 0.23171, 0.388623, 0.742639, 1.5412, 3.34381", \
            "0.117715, 0.13134, 0.162174, 0.231719, 0.388696, 0.742443, 1.54131, 3.34376", \
            "0.117708, 0.131343, 0.162166, 0.231719, 0.388697, 0.742627, 1.54123, 3.34357", \
            "0.117749, 0.131367, 0.162187, 0.231718, 0.388713, 0.742614, 1.54125, 3.34391", \
            "0.120337, 0.133473, 0.163408, 0.231866, 0.388717, 0.742528, 1.54133, 3.34389", \
            "0.132161, 0.144365, 0.172595, 0.238079, 0.390134, 0.742579, 1.54139, 3.34394", \
            "0.157378, 0.170105, 0.198445, 0.260612, 0.404469, 0.745496, 1.54139, 3.34371", \
            "0.199601, 0.213039, 0.242853, 0.307872, 0.448699, 0.7705, 1.54383, 3.344", \
            "0.263385, 0.27848, 0.311395, 0.382234, 0.531274, 0.846361, 1.58021, 3.34379" \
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
            "0.0977338, 0.105075, 0.121054, 0.155411, 0.229706, 0.392825, 0.756952, 1.57593", \
            "0.100224, 0.10757, 0.123548, 0.157905, 0.232204, 0.395323, 0.759451, 1.57843", \
            "0.104892, 0.112245, 0.128232, 0.1626, 0.23691, 0.400038, 0.764171, 1.58316", \
            "0.112969, 0.120335, 0.13635, 0.170765, 0.245107, 0.408265, 0.772413, 1.59139", \
            "0.126112, 0.133494, 0.149553, 0.184032, 0.258463, 0.421685, 0.785877, 1.60489", \
            "0.147674, 0.154972, 0.170951, 0.205464, 0.280016, 0.443365, 0.807643, 1.62671", \
            "0.181233, 0.189195, 0.206235, 0.241649, 0.316254, 0.479803, 0.844247, 1.6634", \
            "0.227909, 0.237295, 0.257125, 0.297496, 0.378084, 0.542794, 0.907535, 1.72691", \
            "0.288519, 0.300482, 0.325536, 0.375383, 0.470286, 0.650808, 1.0178, 1.83752", \
            "0.365369, 0.380964, 0.413608, 0.478187, 0.598227, 0.812563, 1.20913, 2.03059" \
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
            "0.0768234, 0.0852907, 0.104203, 0.1465, 0.241578, 0.455769, 0.939626, 2.03256", \
            "0.0768037, 0.0852524, 0.104192, 0.146535, 0.241581, 0.455729, 0.939623, 2.03246", \
            "0.0767764, 0.0852089, 0.104177, 0.146484, 0.241575, 0.455764, 0.939774, 2.03225", \
            "0.0766957, 0.0851866, 0.104129, 0.146511, 0.241477, 0.455764, 0.939661, 2.03258", \
            "0.0764298, 0.0849564, 0.103994, 0.14646, 0.241567, 0.455769, 0.939714, 2.03238", \
            "0.0786756, 0.0867734, 0.105116, 0.14668, 0.241514, 0.455768, 0.939753, 2.03258", \
            "0.090162, 0.0976594, 0.114328, 0.15302, 0.243828, 0.455739, 0.939595, 2.03254", \
            "0.113725, 0.121418, 0.138562, 0.17583, 0.259184, 0.460764, 0.939708, 2.03252", \
            "0.153746, 0.16237, 0.180974, 0.220435, 0.304061, 0.489128, 0.945871, 2.03258", \
            "0.216923, 0.227168, 0.249018, 0.293877, 0.383969, 0.57002, 0.990004, 2.03693" \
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
            "0.0211342, 0.0244252, 0.0316259, 0.04739, 0.0824088, 0.160893, 0.337808, 0.736845", \
            "0.0236967, 0.0269752, 0.0342031, 0.0500472, 0.0851519, 0.163707, 0.340675, 0.739707", \
            "0.0284388, 0.0316546, 0.0388271, 0.0546929, 0.0898907, 0.168526, 0.34554, 0.744599", \
            "0.0355467, 0.0395587, 0.0471784, 0.062947, 0.0981557, 0.176865, 0.353923, 0.753009", \
            "0.0434491, 0.0488754, 0.0593115, 0.0776881, 0.11275, 0.191446, 0.36855, 0.767675", \
            "0.0516317, 0.0589174, 0.0730498, 0.0980128, 0.138627, 0.217112, 0.394135, 0.793234", \
            "0.0595361, 0.0689542, 0.0875584, 0.121142, 0.176327, 0.262414, 0.439051, 0.837962", \
            "0.0662255, 0.0780471, 0.101789, 0.145787, 0.220028, 0.334978, 0.518209, 0.91642", \
            "0.0694574, 0.0841059, 0.113731, 0.169632, 0.26709, 0.422437, 0.654937, 1.0545", \
            "0.065148, 0.0827609, 0.11929, 0.189153, 0.313304, 0.5188, 0.833824, 1.29772" \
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
            "0.0329447, 0.0382415, 0.0500144, 0.0760109, 0.133153, 0.254712, 0.519863, 1.11721", \
            "0.0329486, 0.0382467, 0.0500128, 0.076014, 0.133153, 0.254708, 0.519936, 1.11717", \
            "0.0345438, 0.0391738, 0.0501369, 0.0760137, 0.133152, 0.254707, 0.519928, 1.11717", \
            "0.0403945, 0.0441516, 0.0534977, 0.0768119, 0.133154, 0.254716, 0.519874, 1.11717", \
            "0.0554635, 0.0571685, 0.0639288, 0.0834927, 0.134484, 0.254714, 0.519849, 1.11717", \
            "0.0795253, 0.0821187, 0.0883546, 0.102492, 0.145481, 0.255752, 0.519846, 1.11717", \
            "0.115465, 0.118454, 0.125839, 0.14245, 0.177, 0.271297, 0.519981, 1.11716", \
            "0.166749, 0.170448, 0.17961, 0.200546, 0.241707, 0.320747, 0.537628, 1.11722", \
            "0.237518, 0.241987, 0.253374, 0.280371, 0.334541, 0.42817, 0.611372, 1.13021", \
            "0.339734, 0.344746, 0.35819, 0.391425, 0.462433, 0.588444, 0.790165, 1.22964" \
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
            "0.0684156, 0.07593, 0.0921885, 0.126877, 0.201453, 0.364757, 0.728981, 1.54802", \
            "0.0703391, 0.0778912, 0.0942026, 0.129004, 0.20372, 0.367134, 0.73143, 1.55049", \
            "0.0740722, 0.0816293, 0.0979818, 0.132877, 0.207751, 0.371317, 0.735716, 1.55483", \
            "0.0810359, 0.088601, 0.104956, 0.139893, 0.214903, 0.378661, 0.743207, 1.56241", \
            "0.0939163, 0.101397, 0.117687, 0.152587, 0.227644, 0.391574, 0.756306, 1.57563", \
            "0.119268, 0.126377, 0.141306, 0.175527, 0.25039, 0.41434, 0.779229, 1.59871", \
            "0.154306, 0.163134, 0.181501, 0.21785, 0.291195, 0.454683, 0.819452, 1.63902", \
            "0.199126, 0.210083, 0.233061, 0.278639, 0.363855, 0.52661, 0.890453, 1.70968", \
            "0.258123, 0.27153, 0.299841, 0.356669, 0.463958, 0.654045, 1.01645, 1.83397", \
            "0.338531, 0.354939, 0.38958, 0.459501, 0.592952, 0.832614, 1.2409, 2.05372" \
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
            "0.0773441, 0.0856654, 0.104384, 0.146583, 0.241542, 0.455769, 0.939761, 2.03212", \
            "0.0774166, 0.0857324, 0.104443, 0.146602, 0.241545, 0.455716, 0.939611, 2.03252", \
            "0.0772375, 0.0856721, 0.104458, 0.146621, 0.241583, 0.455688, 0.939693, 2.03246", \
            "0.0753587, 0.0845482, 0.104135, 0.146553, 0.241546, 0.455767, 0.939751, 2.03213", \
            "0.0745591, 0.0830426, 0.102217, 0.145975, 0.24153, 0.455725, 0.939739, 2.03236", \
            "0.0812341, 0.088851, 0.106191, 0.146342, 0.240868, 0.455745, 0.939579, 2.0324", \
            "0.0979755, 0.106644, 0.124617, 0.160251, 0.245844, 0.45557, 0.939522, 2.03237", \
            "0.124257, 0.13432, 0.155194, 0.196125, 0.275324, 0.464601, 0.939591, 2.03253", \
            "0.165402, 0.177559, 0.202425, 0.250898, 0.34194, 0.516235, 0.949712, 2.03228", \
            "0.229743, 0.244552, 0.274685, 0.332644, 0.441236, 0.63806, 1.02817, 2.0376" \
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
            "0.0283735, 0.0315987, 0.0387288, 0.0544839, 0.0895718, 0.168165, 0.345208, 0.74432", \
            "0.0309296, 0.0341803, 0.0413528, 0.0571604, 0.0922982, 0.170936, 0.348005, 0.747108", \
            "0.0355222, 0.038782, 0.0459875, 0.0618532, 0.0970367, 0.175726, 0.352828, 0.751947", \
            "0.0438652, 0.0470817, 0.0542427, 0.0701111, 0.10534, 0.184061, 0.361201, 0.760347", \
            "0.0550251, 0.0594224, 0.0682491, 0.0847904, 0.119959, 0.198665, 0.375821, 0.77498", \
            "0.067739, 0.0736494, 0.0855505, 0.107675, 0.14584, 0.224387, 0.401435, 0.800554", \
            "0.0813115, 0.0890935, 0.104925, 0.134732, 0.185983, 0.26974, 0.446412, 0.8453", \
            "0.09482, 0.104783, 0.125318, 0.164705, 0.233648, 0.344066, 0.52567, 0.923814", \
            "0.106636, 0.119113, 0.144998, 0.195453, 0.286337, 0.43535, 0.663187, 1.06194", \
            "0.113543, 0.128989, 0.161174, 0.22435, 0.340384, 0.537497, 0.845641, 1.30537" \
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
            "0.0403139, 0.0453903, 0.0568561, 0.082589, 0.13953, 0.26093, 0.526204, 1.12367", \
            "0.0403076, 0.045388, 0.0568553, 0.0825898, 0.139528, 0.260935, 0.526252, 1.1237", \
            "0.0405366, 0.0454185, 0.0568407, 0.0825875, 0.139525, 0.260965, 0.52615, 1.12366", \
            "0.0441411, 0.0484324, 0.0585845, 0.0828469, 0.13953, 0.26097, 0.52618, 1.12368", \
            "0.0550448, 0.0583895, 0.0668369, 0.087946, 0.14029, 0.260973, 0.526258, 1.12337", \
            "0.0782522, 0.0814389, 0.0884736, 0.104701, 0.149834, 0.261668, 0.526177, 1.12368", \
            "0.112539, 0.116421, 0.124981, 0.142726, 0.179308, 0.275934, 0.52624, 1.12368", \
            "0.162134, 0.167062, 0.177867, 0.200394, 0.242582, 0.32368, 0.542937, 1.12371", \
            "0.229374, 0.235768, 0.249833, 0.279352, 0.335051, 0.429476, 0.614662, 1.13635", \
            "0.322986, 0.330968, 0.348817, 0.386787, 0.461397, 0.588978, 0.791784, 1.23453" \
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
            "0.0843824, 0.0918516, 0.108019, 0.142621, 0.217122, 0.380379, 0.744584, 1.56362", \
            "0.0865571, 0.0940447, 0.11027, 0.144965, 0.219585, 0.382929, 0.747188, 1.56624", \
            "0.0905049, 0.098008, 0.114279, 0.149069, 0.223832, 0.387305, 0.751655, 1.57073", \
            "0.0972577, 0.10476, 0.121057, 0.155913, 0.230826, 0.394477, 0.758953, 1.57812", \
            "0.10915, 0.116608, 0.132865, 0.167769, 0.242833, 0.406709, 0.771375, 1.59068", \
            "0.130583, 0.138126, 0.154085, 0.188794, 0.263963, 0.428097, 0.793045, 1.61254", \
            "0.162815, 0.171235, 0.189099, 0.225886, 0.301229, 0.465626, 0.830921, 1.65069", \
            "0.207334, 0.217607, 0.239118, 0.282042, 0.365334, 0.531507, 0.897244, 1.71741", \
            "0.265792, 0.278585, 0.305478, 0.359081, 0.459914, 0.644886, 1.01333, 1.83404", \
            "0.344944, 0.360814, 0.394281, 0.46132, 0.587888, 0.813216, 1.21532, 2.03776" \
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
            "0.0768482, 0.0852746, 0.10418, 0.146521, 0.241573, 0.455738, 0.939611, 2.03258", \
            "0.0768419, 0.0852754, 0.104182, 0.146498, 0.241571, 0.455755, 0.939514, 2.03257", \
            "0.0767915, 0.0852541, 0.104167, 0.146511, 0.241556, 0.455722, 0.93969, 2.03254", \
            "0.0765669, 0.0850764, 0.104085, 0.146491, 0.241532, 0.455756, 0.939715, 2.03256", \
            "0.0763496, 0.0846952, 0.103614, 0.146268, 0.241541, 0.455769, 0.939592, 2.0325", \
            "0.0803992, 0.0881997, 0.106211, 0.147203, 0.241364, 0.455763, 0.939738, 2.03258", \
            "0.0943202, 0.102049, 0.118917, 0.155974, 0.245005, 0.455694, 0.939769, 2.03259", \
            "0.118531, 0.12706, 0.145236, 0.183519, 0.264705, 0.462238, 0.939691, 2.03251", \
            "0.157565, 0.167387, 0.188231, 0.23098, 0.3164, 0.497214, 0.946906, 2.03252", \
            "0.218577, 0.230332, 0.254953, 0.304801, 0.401563, 0.590024, 0.999573, 2.03682" \
          );
        }
      }
    }
  }
}
