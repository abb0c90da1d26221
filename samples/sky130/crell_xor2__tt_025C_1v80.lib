/* Written by Crell from its own ngspice runs; header from the kit's Liberty. */
library ("crell_xor2__tt_025C_1v80") {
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
  cell ("crell_xor2") {
    area : 6.3802;
    cell_leakage_power : 0.56333;
    leakage_power () {
      value : 0.425815;
      when : "!A&!B";
    }
    leakage_power () {
      value : 0.204889;
      when : "!A&B";
    }
    leakage_power () {
      value : 0.204889;
      when : "A&!B";
    }
    leakage_power () {
      value : 1.41773;
      when : "A&B";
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
      capacitance : 0.00351018;
      rise_capacitance : 0.00351182;
      fall_capacitance : 0.00350854;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : input;
      capacitance : 0.00347017;
      rise_capacitance : 0.00349395;
      fall_capacitance : 0.00344639;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("X") {
      direction : output;
      function : "!((!A&!B)|(A&B))";
      max_capacitance : 0.0824961;
      max_transition : 1.5;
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
            "0.102885, 0.10995, 0.12582, 0.161733, 0.243843, 0.43114, 0.856529, 1.8188", \
            "0.105454, 0.112563, 0.128504, 0.164494, 0.246631, 0.433883, 0.8592, 1.82141", \
            "0.109702, 0.116899, 0.133005, 0.169218, 0.251505, 0.438767, 0.864042, 1.82614", \
            "0.11674, 0.124078, 0.140484, 0.17712, 0.259773, 0.447178, 0.872425, 1.83442", \
            "0.127149, 0.134625, 0.151281, 0.18836, 0.271507, 0.459178, 0.884444, 1.84653", \
            "0.139997, 0.147625, 0.164546, 0.202036, 0.285718, 0.473812, 0.899196, 1.86117", \
            "0.155148, 0.162962, 0.18026, 0.218313, 0.302376, 0.491026, 0.916635, 1.87863", \
            "0.172684, 0.180555, 0.197896, 0.236245, 0.321538, 0.510526, 0.936636, 1.89875", \
            "0.192018, 0.200054, 0.2176, 0.256009, 0.341309, 0.531902, 0.958174, 1.92062", \
            "0.209486, 0.218179, 0.23655, 0.275515, 0.36107, 0.551785, 0.980128, 1.94214" \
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
            "0.0644187, 0.0748627, 0.0984158, 0.151484, 0.271153, 0.54098, 1.14955, 2.52418", \
            "0.0644316, 0.0748375, 0.098395, 0.151491, 0.271088, 0.54098, 1.14977, 2.52418", \
            "0.0644494, 0.0748837, 0.098419, 0.151483, 0.271089, 0.540952, 1.14943, 2.52345", \
            "0.0645083, 0.0748768, 0.0983996, 0.151474, 0.271091, 0.54098, 1.14951, 2.52383", \
            "0.0646144, 0.074983, 0.0984512, 0.15148, 0.271086, 0.540949, 1.14945, 2.52472", \
            "0.0628443, 0.0734161, 0.0973543, 0.151477, 0.271174, 0.540979, 1.14952, 2.52409", \
            "0.0586112, 0.0692045, 0.093276, 0.147514, 0.268574, 0.540991, 1.1499, 2.52369", \
            "0.056584, 0.0668336, 0.0902354, 0.143723, 0.265394, 0.537106, 1.14976, 2.52489", \
            "0.0575468, 0.0673343, 0.0900148, 0.142192, 0.262116, 0.534014, 1.14549, 2.52437", \
            "0.0628797, 0.0720733, 0.0934641, 0.143903, 0.261737, 0.531559, 1.1427, 2.5205" \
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
            "0.0794151, 0.0831928, 0.0914691, 0.109502, 0.149176, 0.237543, 0.436148, 0.88381", \
            "0.0821083, 0.0858845, 0.0941586, 0.112189, 0.151851, 0.240209, 0.438799, 0.886442", \
            "0.0871382, 0.090919, 0.0991886, 0.117208, 0.15685, 0.245177, 0.443747, 0.891381", \
            "0.0962795, 0.100068, 0.108357, 0.126378, 0.166001, 0.254269, 0.452795, 0.90041", \
            "0.11165, 0.115479, 0.123831, 0.141898, 0.181515, 0.26974, 0.468201, 0.915756", \
            "0.133283, 0.137336, 0.145968, 0.164225, 0.203901, 0.292079, 0.490461, 0.937962", \
            "0.160674, 0.164868, 0.173827, 0.192675, 0.232906, 0.321215, 0.519479, 0.966875", \
            "0.195519, 0.199981, 0.209394, 0.228838, 0.269524, 0.35814, 0.556406, 1.00362", \
            "0.24041, 0.245255, 0.255324, 0.2757, 0.317244, 0.406094, 0.604291, 1.05124", \
            "0.299567, 0.30511, 0.3164, 0.338479, 0.381672, 0.471349, 0.669708, 1.1165" \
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
            "0.0393013, 0.0439513, 0.0542156, 0.0770806, 0.128781, 0.246102, 0.511262, 1.10984", \
            "0.0392947, 0.0439398, 0.0542083, 0.0770778, 0.128765, 0.246118, 0.511267, 1.11038", \
            "0.0392825, 0.0439359, 0.0542004, 0.0770731, 0.128805, 0.246119, 0.511375, 1.11023", \
            "0.0392996, 0.0439414, 0.0542087, 0.0770709, 0.128796, 0.246126, 0.511267, 1.11002", \
            "0.0394984, 0.0441189, 0.0543474, 0.0771589, 0.128805, 0.246097, 0.511435, 1.11032", \
            "0.0396561, 0.0443096, 0.0545593, 0.0773779, 0.129089, 0.246124, 0.511415, 1.10999", \
            "0.0391829, 0.0438464, 0.0540806, 0.0768072, 0.128468, 0.245685, 0.511435, 1.11029", \
            "0.0417575, 0.046366, 0.0563725, 0.078349, 0.128357, 0.244816, 0.510374, 1.11038", \
            "0.0470077, 0.0515176, 0.0612219, 0.0824143, 0.130943, 0.244958, 0.509431, 1.1092", \
            "0.0554879, 0.0601393, 0.0698, 0.0901827, 0.136457, 0.247478, 0.509532, 1.10779" \
          );
        }
      }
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
            "0.0292523, 0.0351979, 0.0533451, 0.0928022, 0.177835, 0.367586, 0.794479, 1.75753", \
            "0.0312569, 0.0370774, 0.0550529, 0.0948887, 0.18022, 0.370185, 0.79721, 1.76023", \
            "0.0355139, 0.0410819, 0.0585102, 0.0986712, 0.184317, 0.374567, 0.801784, 1.76491", \
            "0.0439654, 0.0491803, 0.0655494, 0.105765, 0.191551, 0.38213, 0.809613, 1.77289", \
            "0.0552157, 0.0623026, 0.0797176, 0.119138, 0.204582, 0.39532, 0.82308, 1.78661", \
            "0.0690486, 0.0784447, 0.101522, 0.143915, 0.228098, 0.418439, 0.846267, 1.80998", \
            "0.0859374, 0.0981918, 0.128272, 0.183399, 0.270647, 0.459448, 0.886644, 1.85015", \
            "0.107492, 0.122993, 0.161166, 0.232366, 0.342593, 0.533134, 0.958049, 1.92073", \
            "0.136546, 0.155968, 0.203479, 0.292745, 0.434288, 0.664241, 1.08571, 2.0451", \
            "0.177157, 0.201834, 0.261137, 0.370216, 0.547076, 0.843891, 1.3151, 2.26621" \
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
            "0.0444044, 0.0573026, 0.0840555, 0.142215, 0.268788, 0.541106, 1.14969, 2.52439", \
            "0.0438206, 0.0568603, 0.08373, 0.14207, 0.268759, 0.541117, 1.14987, 2.52479", \
            "0.0432241, 0.0562006, 0.08317, 0.141664, 0.268608, 0.540956, 1.14971, 2.52479", \
            "0.046201, 0.0581419, 0.0832537, 0.141016, 0.268433, 0.541099, 1.14964, 2.52344", \
            "0.055578, 0.0664545, 0.0891182, 0.142171, 0.267706, 0.541104, 1.14976, 2.5245", \
            "0.0705553, 0.0844715, 0.105277, 0.152764, 0.268593, 0.541059, 1.14974, 2.52454", \
            "0.0901393, 0.107177, 0.134459, 0.181, 0.284158, 0.540744, 1.14946, 2.52437", \
            "0.119824, 0.140599, 0.1738, 0.231353, 0.329396, 0.559253, 1.14968, 2.52429", \
            "0.165528, 0.189083, 0.228759, 0.299783, 0.417754, 0.629708, 1.16231, 2.52436", \
            "0.238703, 0.26339, 0.308175, 0.393573, 0.541876, 0.788612, 1.25527, 2.52675" \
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
            "0.0224423, 0.0258496, 0.0335196, 0.0508701, 0.0899155, 0.177686, 0.375792, 0.823054", \
            "0.0247942, 0.0282439, 0.035996, 0.0534579, 0.0925957, 0.180431, 0.378567, 0.825875", \
            "0.0290996, 0.0325548, 0.0403574, 0.0579329, 0.0971938, 0.18512, 0.383302, 0.830644", \
            "0.0359985, 0.0400675, 0.0481298, 0.0657469, 0.10513, 0.193164, 0.39143, 0.83878", \
            "0.0439335, 0.0493593, 0.0600237, 0.0795987, 0.119003, 0.20712, 0.40546, 0.852874", \
            "0.0524427, 0.0596812, 0.0738403, 0.0998306, 0.143487, 0.231548, 0.42992, 0.877386", \
            "0.0608498, 0.07035, 0.0889953, 0.123398, 0.181033, 0.274574, 0.472732, 0.920116", \
            "0.0677966, 0.0801464, 0.104444, 0.14941, 0.225746, 0.345997, 0.548007, 0.994941", \
            "0.0702432, 0.086315, 0.117917, 0.176155, 0.276342, 0.435164, 0.680055, 1.12635", \
            "0.0621699, 0.0830891, 0.124313, 0.199782, 0.33016, 0.538405, 0.861066, 1.35795" \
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
            "0.0183189, 0.0228819, 0.0332613, 0.0566321, 0.108965, 0.226291, 0.49126, 1.08929", \
            "0.0182768, 0.0228604, 0.0332582, 0.0566505, 0.10895, 0.226286, 0.491251, 1.08962", \
            "0.018822, 0.0230612, 0.0331958, 0.0566219, 0.108952, 0.226295, 0.491245, 1.08961", \
            "0.0227484, 0.0262814, 0.0350599, 0.0568145, 0.108923, 0.226266, 0.491267, 1.08961", \
            "0.0297823, 0.0340883, 0.0427528, 0.0613866, 0.109423, 0.226249, 0.491256, 1.08963", \
            "0.0404046, 0.045615, 0.0562032, 0.076006, 0.117269, 0.226447, 0.491249, 1.08969", \
            "0.0561459, 0.0627238, 0.0760526, 0.100352, 0.142453, 0.237074, 0.491273, 1.08961", \
            "0.0797575, 0.088033, 0.104997, 0.135911, 0.187998, 0.276609, 0.501563, 1.08949", \
            "0.116249, 0.126824, 0.148323, 0.18764, 0.253582, 0.360102, 0.558374, 1.09563", \
            "0.173876, 0.187609, 0.215083, 0.265312, 0.348363, 0.482974, 0.703424, 1.16821" \
          );
        }
      }
      timing () {
        related_pin : "B";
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
            "0.106111, 0.11371, 0.130609, 0.168156, 0.252207, 0.441162, 0.867618, 1.83043", \
            "0.108687, 0.116299, 0.133223, 0.1708, 0.254855, 0.4438, 0.870233, 1.83305", \
            "0.113218, 0.120848, 0.137817, 0.175461, 0.259571, 0.448533, 0.874937, 1.83777", \
            "0.121027, 0.128682, 0.145706, 0.18346, 0.267689, 0.456705, 0.883138, 1.84594", \
            "0.132383, 0.140047, 0.157114, 0.194963, 0.27933, 0.468449, 0.894929, 1.85772", \
            "0.146433, 0.154117, 0.171214, 0.209124, 0.293616, 0.482875, 0.909425, 1.87222", \
            "0.163535, 0.171181, 0.188212, 0.226001, 0.31057, 0.499972, 0.926619, 1.88946", \
            "0.183183, 0.190855, 0.207932, 0.245795, 0.330234, 0.519558, 0.94632, 1.90925", \
            "0.204284, 0.212066, 0.229257, 0.267222, 0.351784, 0.541124, 0.967715, 1.93083", \
            "0.223818, 0.231956, 0.249629, 0.288009, 0.372902, 0.562576, 0.98928, 1.95214" \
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
            "0.0655784, 0.0758894, 0.099253, 0.152062, 0.271411, 0.541138, 1.14982, 2.52491", \
            "0.0655847, 0.0759074, 0.0992394, 0.15207, 0.271523, 0.541119, 1.14964, 2.52472", \
            "0.0656143, 0.0759164, 0.0992528, 0.152028, 0.271472, 0.541113, 1.14987, 2.52432", \
            "0.0656238, 0.075918, 0.0992548, 0.152073, 0.2715, 0.541134, 1.14942, 2.52418", \
            "0.0656313, 0.075932, 0.099259, 0.152073, 0.271561, 0.541128, 1.1498, 2.52491", \
            "0.0656405, 0.075944, 0.0992909, 0.152061, 0.271433, 0.541105, 1.14939, 2.52452", \
            "0.0656011, 0.075814, 0.0989406, 0.151854, 0.271322, 0.54115, 1.14946, 2.52437", \
            "0.066389, 0.0764932, 0.0994881, 0.151851, 0.271119, 0.540843, 1.14992, 2.52437", \
            "0.0682639, 0.0781944, 0.100823, 0.152681, 0.271317, 0.54066, 1.14917, 2.5244", \
            "0.0733225, 0.0827864, 0.104579, 0.155256, 0.272843, 0.541256, 1.14928, 2.52394" \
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
            "0.0878268, 0.0916651, 0.100063, 0.118285, 0.158202, 0.246754, 0.445477, 0.893191", \
            "0.0904846, 0.0943247, 0.10273, 0.120948, 0.160858, 0.249402, 0.448116, 0.895842", \
            "0.0954619, 0.0993076, 0.107708, 0.125927, 0.165823, 0.254352, 0.453055, 0.900768", \
            "0.104545, 0.108404, 0.116818, 0.135044, 0.174925, 0.26342, 0.462093, 0.909794", \
            "0.119931, 0.123823, 0.132283, 0.150557, 0.190445, 0.278913, 0.477541, 0.925196", \
            "0.141478, 0.14547, 0.154083, 0.172523, 0.212516, 0.300991, 0.499588, 0.947237", \
            "0.168578, 0.172747, 0.181695, 0.200636, 0.241083, 0.329723, 0.52833, 0.975947", \
            "0.203322, 0.207686, 0.216985, 0.236431, 0.277379, 0.366349, 0.565019, 1.01263", \
            "0.248342, 0.252982, 0.262772, 0.282958, 0.324724, 0.414119, 0.612745, 1.06019", \
            "0.308183, 0.313309, 0.323925, 0.345276, 0.388345, 0.478651, 0.677718, 1.12496" \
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
            "0.0390427, 0.043728, 0.0540905, 0.0770778, 0.128873, 0.246148, 0.511287, 1.11035", \
            "0.0390393, 0.0437272, 0.0540953, 0.077072, 0.128875, 0.246149, 0.511248, 1.1103", \
            "0.0390397, 0.0437168, 0.0540775, 0.0770724, 0.128874, 0.246046, 0.511399, 1.1103", \
            "0.0390498, 0.0437274, 0.0540888, 0.0770766, 0.128878, 0.246152, 0.511261, 1.10998", \
            "0.0391202, 0.0437969, 0.054148, 0.0771145, 0.128883, 0.246112, 0.51146, 1.11037", \
            "0.0390714, 0.0437745, 0.0541881, 0.0773379, 0.129005, 0.246125, 0.511354, 1.11016", \
            "0.0377634, 0.0424887, 0.0528955, 0.0761272, 0.128056, 0.245688, 0.511474, 1.11033", \
            "0.0387592, 0.0434, 0.0536381, 0.0762474, 0.127214, 0.244286, 0.510233, 1.11024", \
            "0.041908, 0.0464088, 0.0563394, 0.0783862, 0.128449, 0.243803, 0.50865, 1.10887", \
            "0.047606, 0.0520108, 0.0616636, 0.0828488, 0.131348, 0.244899, 0.508204, 1.1074" \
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
            "0.0457462, 0.0529208, 0.0694986, 0.107113, 0.191426, 0.380603, 0.807217, 1.77013", \
            "0.0477178, 0.0549172, 0.0715716, 0.109319, 0.193768, 0.383043, 0.809707, 1.77265", \
            "0.051697, 0.0588711, 0.0755471, 0.113417, 0.198037, 0.387453, 0.814208, 1.77719", \
            "0.0594819, 0.0665121, 0.0830392, 0.120892, 0.20563, 0.395209, 0.822075, 1.78512", \
            "0.0742483, 0.081031, 0.0970133, 0.134513, 0.219121, 0.408747, 0.835719, 1.79884", \
            "0.0946713, 0.103556, 0.122095, 0.159116, 0.243046, 0.432339, 0.859233, 1.82243", \
            "0.119989, 0.131492, 0.155471, 0.20129, 0.28575, 0.473796, 0.900012, 1.86299", \
            "0.151511, 0.166062, 0.196681, 0.25576, 0.359718, 0.547806, 0.971961, 1.93375", \
            "0.192654, 0.210534, 0.248459, 0.323032, 0.456973, 0.679788, 1.10008, 2.05858", \
            "0.249691, 0.271417, 0.317442, 0.408698, 0.577337, 0.864762, 1.32973, 2.28031" \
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
            "0.056449, 0.0679489, 0.0935516, 0.14961, 0.27094, 0.54097, 1.14958, 2.52467", \
            "0.0561857, 0.0677152, 0.0933751, 0.149548, 0.270928, 0.540953, 1.14936, 2.52434", \
            "0.0557061, 0.0672886, 0.0930561, 0.149415, 0.270974, 0.540974, 1.14944, 2.52462", \
            "0.0560544, 0.0671093, 0.0924012, 0.149041, 0.270913, 0.54099, 1.14937, 2.52485", \
            "0.0620429, 0.0721023, 0.0952883, 0.14888, 0.270828, 0.540997, 1.14963, 2.52489", \
            "0.0776866, 0.0870508, 0.107869, 0.156221, 0.270669, 0.540995, 1.1497, 2.52434", \
            "0.0982336, 0.110601, 0.135387, 0.180685, 0.282382, 0.540764, 1.14993, 2.52418", \
            "0.127795, 0.143118, 0.173583, 0.22907, 0.323909, 0.554109, 1.1498, 2.52408", \
            "0.168617, 0.187716, 0.225925, 0.295899, 0.410729, 0.617094, 1.15957, 2.52433", \
            "0.227533, 0.250858, 0.297799, 0.385716, 0.533366, 0.767972, 1.24647, 2.52699" \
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
            "0.0294331, 0.0329647, 0.0407917, 0.058181, 0.0971631, 0.184905, 0.382988, 0.830258", \
            "0.0320288, 0.0356166, 0.043532, 0.061018, 0.100081, 0.18786, 0.385975, 0.833265", \
            "0.0360872, 0.0397268, 0.0477404, 0.0653492, 0.10453, 0.192389, 0.390547, 0.837811", \
            "0.0424701, 0.0463346, 0.0544744, 0.0722396, 0.111576, 0.199554, 0.397782, 0.845133", \
            "0.0509863, 0.0555986, 0.0650388, 0.0838322, 0.123425, 0.211599, 0.409938, 0.857349", \
            "0.061308, 0.0672904, 0.0791558, 0.1015, 0.14376, 0.232327, 0.430902, 0.878437", \
            "0.0721331, 0.0801751, 0.095991, 0.124808, 0.175276, 0.268169, 0.467284, 0.915131", \
            "0.0815032, 0.0923719, 0.113672, 0.152227, 0.217348, 0.326439, 0.530363, 0.978913", \
            "0.0857747, 0.100517, 0.129283, 0.181096, 0.267878, 0.406403, 0.637561, 1.08956", \
            "0.0789093, 0.098712, 0.137383, 0.206949, 0.322963, 0.505942, 0.792308, 1.28115" \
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
            "0.0193893, 0.0238935, 0.0340735, 0.0570474, 0.109001, 0.226298, 0.491249, 1.08957", \
            "0.0193929, 0.0238884, 0.0340733, 0.05705, 0.109013, 0.226235, 0.491263, 1.08962", \
            "0.019463, 0.0239221, 0.0340667, 0.0570595, 0.10902, 0.226292, 0.49126, 1.08921", \
            "0.0210033, 0.0250958, 0.0346724, 0.0570985, 0.108994, 0.226271, 0.491239, 1.08966", \
            "0.0258467, 0.0297734, 0.0384142, 0.0591192, 0.109225, 0.226269, 0.491231, 1.0896", \
            "0.0345457, 0.0387404, 0.0477802, 0.0672873, 0.11314, 0.226482, 0.491182, 1.0895", \
            "0.0485511, 0.053514, 0.0637906, 0.0845274, 0.127928, 0.232323, 0.491256, 1.08967", \
            "0.0703614, 0.0763827, 0.0888234, 0.113018, 0.159472, 0.255943, 0.497858, 1.08966", \
            "0.105205, 0.112491, 0.127577, 0.156895, 0.21075, 0.312274, 0.532284, 1.09423", \
            "0.160877, 0.169686, 0.188218, 0.224405, 0.289485, 0.40543, 0.627781, 1.13848" \
          );
        }
      }
    }
  }
}
