/* Written by Crell from its own ngspice runs; header from the kit's Liberty. */
library ("crell_buf__tt_025C_1v80") {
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
  cell ("crell_buf") {
    area : 1.9856;
    cell_leakage_power : 0.35457;
    leakage_power () {
      value : 0.504464;
      when : "!A";
    }
    leakage_power () {
      value : 0.204675;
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
      capacitance : 0.00138279;
      rise_capacitance : 0.00138423;
      fall_capacitance : 0.00138136;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("X") {
      direction : output;
      function : "A";
      max_capacitance : 0.15;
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
            "0.0416833, 0.0458676, 0.0545784, 0.0730607, 0.113616, 0.204091, 0.407953, 0.867978", \
            "0.0442913, 0.0484641, 0.0571567, 0.0756422, 0.116208, 0.206697, 0.410534, 0.870782", \
            "0.0489691, 0.0531145, 0.0617584, 0.0802159, 0.120814, 0.211344, 0.415186, 0.875349", \
            "0.0570791, 0.0611809, 0.069747, 0.088162, 0.128794, 0.21942, 0.423325, 0.883649", \
            "0.0685627, 0.072788, 0.0814703, 0.0998373, 0.140434, 0.231105, 0.435198, 0.895424", \
            "0.0824964, 0.0869892, 0.0958984, 0.114377, 0.155044, 0.245769, 0.449879, 0.910257", \
            "0.0986096, 0.103696, 0.113194, 0.131882, 0.172437, 0.263317, 0.467508, 0.927908", \
            "0.11599, 0.122128, 0.132977, 0.152503, 0.193029, 0.283761, 0.488106, 0.948587", \
            "0.132833, 0.140338, 0.153549, 0.175407, 0.21662, 0.307273, 0.511572, 0.972253", \
            "0.145251, 0.15441, 0.170754, 0.197333, 0.241481, 0.332867, 0.537697, 0.998494" \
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
            "0.0149654, 0.0197168, 0.0307665, 0.056547, 0.115737, 0.249624, 0.552026, 1.23529", \
            "0.0149652, 0.0197127, 0.0307629, 0.0565556, 0.115738, 0.249628, 0.551938, 1.23538", \
            "0.0149795, 0.0197298, 0.0307855, 0.0565337, 0.115738, 0.249584, 0.55207, 1.23513", \
            "0.0151579, 0.0198679, 0.0308696, 0.0565768, 0.115742, 0.249613, 0.552071, 1.23535", \
            "0.016364, 0.0209209, 0.0315162, 0.0568012, 0.115752, 0.249618, 0.551956, 1.23516", \
            "0.0185267, 0.022727, 0.0328229, 0.0575997, 0.11608, 0.24966, 0.551976, 1.23542", \
            "0.0221231, 0.026063, 0.0352805, 0.0587436, 0.116574, 0.249892, 0.552197, 1.23537", \
            "0.0273541, 0.0314602, 0.0401003, 0.0615086, 0.117373, 0.250396, 0.552429, 1.23541", \
            "0.0343395, 0.0393275, 0.0483557, 0.0678072, 0.120157, 0.251192, 0.553118, 1.2353", \
            "0.0435537, 0.0498752, 0.0608731, 0.0802713, 0.127782, 0.254396, 0.554674, 1.23618" \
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
            "0.0506154, 0.0542634, 0.061147, 0.0739108, 0.098858, 0.151997, 0.271021, 0.539574", \
            "0.0532478, 0.0568883, 0.0637661, 0.0765318, 0.101486, 0.154637, 0.273658, 0.542217", \
            "0.0581875, 0.0618124, 0.068677, 0.0814478, 0.106423, 0.159578, 0.278611, 0.547175", \
            "0.0672261, 0.0708333, 0.0776875, 0.090479, 0.1155, 0.168707, 0.287759, 0.556323", \
            "0.082454, 0.0861342, 0.0930805, 0.10598, 0.1311, 0.18436, 0.303435, 0.571972", \
            "0.102769, 0.106868, 0.114443, 0.12815, 0.15396, 0.207344, 0.326411, 0.59498", \
            "0.128125, 0.132887, 0.141421, 0.156209, 0.183097, 0.237479, 0.356596, 0.625136", \
            "0.159137, 0.164753, 0.174785, 0.191457, 0.219955, 0.275037, 0.394944, 0.663488", \
            "0.198138, 0.204711, 0.216508, 0.235979, 0.267245, 0.32389, 0.443688, 0.713017", \
            "0.249529, 0.25719, 0.271057, 0.294146, 0.330215, 0.390157, 0.510745, 0.779655" \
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
            "0.0122423, 0.0151298, 0.0211378, 0.034005, 0.0630633, 0.130852, 0.286877, 0.640333", \
            "0.0122494, 0.0151337, 0.0211452, 0.0340093, 0.0630667, 0.130816, 0.286882, 0.640306", \
            "0.0122677, 0.0151575, 0.0211694, 0.0340238, 0.0630698, 0.130829, 0.286878, 0.640322", \
            "0.0123299, 0.0152258, 0.0212345, 0.0340638, 0.0630724, 0.130817, 0.286879, 0.640349", \
            "0.0131267, 0.0159076, 0.02175, 0.0343737, 0.0632002, 0.130841, 0.286879, 0.640262", \
            "0.015462, 0.0183067, 0.0241502, 0.0365515, 0.0645261, 0.131174, 0.28689, 0.640259", \
            "0.0190894, 0.0220648, 0.0278248, 0.0397658, 0.0672515, 0.132955, 0.287333, 0.640341", \
            "0.0239392, 0.027316, 0.0334529, 0.0450853, 0.0711494, 0.135184, 0.288718, 0.640772", \
            "0.0299715, 0.0338673, 0.0409023, 0.0530522, 0.0776721, 0.138625, 0.290154, 0.642046", \
            "0.0380444, 0.0425011, 0.0507084, 0.064465, 0.0887007, 0.145719, 0.292574, 0.643281" \
          );
        }
      }
    }
  }
}
