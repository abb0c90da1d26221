/* Written by Crell from its own ngspice runs; header from the kit's Liberty. */
library ("crell_buf__tt_125C_1v80") {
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
  lu_table_template ("crell_delay_template_10x9_280fF") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
    );
    index_2 ( \
      "0.0005, 0.001103, 0.002432, 0.005365, 0.01183, 0.0261, 0.05756, 0.127, 0.28" \
    );
  }
  cell ("crell_buf") {
    area : 1.9856;
    cell_leakage_power : 114.573;
    leakage_power () {
      value : 161.442;
      when : "!A";
    }
    leakage_power () {
      value : 67.7032;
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
      capacitance : 0.00145306;
      rise_capacitance : 0.00145397;
      fall_capacitance : 0.00145216;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("X") {
      direction : output;
      function : "A";
      max_capacitance : 0.217277;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("crell_delay_template_10x9_280fF") {
          index_1 ( \
            "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.001103, 0.002432, 0.005365, 0.01183, 0.0261, 0.05756, 0.127, 0.28" \
          );
          values ( \
            "0.0430738, 0.0466987, 0.0537776, 0.0678046, 0.0970863, 0.160798, 0.300789, 0.609576, 1.28979", \
            "0.0454847, 0.0491017, 0.0561693, 0.0701907, 0.0994869, 0.163201, 0.303211, 0.611975, 1.29209", \
            "0.049946, 0.0535405, 0.0605723, 0.0745705, 0.103873, 0.167626, 0.307647, 0.616391, 1.29656", \
            "0.0579194, 0.0614744, 0.068439, 0.0823711, 0.111675, 0.175466, 0.31553, 0.624338, 1.30455", \
            "0.0697906, 0.0735435, 0.0807187, 0.0947139, 0.123961, 0.187725, 0.32785, 0.636628, 1.31694", \
            "0.085116, 0.0892989, 0.096955, 0.111351, 0.140805, 0.204545, 0.344636, 0.65343, 1.3337", \
            "0.105069, 0.109998, 0.118668, 0.133909, 0.163614, 0.227563, 0.367593, 0.676419, 1.35672", \
            "0.131529, 0.137284, 0.147603, 0.164741, 0.195552, 0.259882, 0.400293, 0.708984, 1.3893", \
            "0.167576, 0.174203, 0.186398, 0.206867, 0.240435, 0.306205, 0.448001, 0.757277, 1.43743", \
            "0.21829, 0.225861, 0.240037, 0.264689, 0.304094, 0.373139, 0.518281, 0.830961, 1.51133" \
          );
        }
        rise_transition ("crell_delay_template_10x9_280fF") {
          index_1 ( \
            "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.001103, 0.002432, 0.005365, 0.01183, 0.0261, 0.05756, 0.127, 0.28" \
          );
          values ( \
            "0.0152125, 0.0189343, 0.0272533, 0.0463483, 0.0899155, 0.187428, 0.402775, 0.878147, 1.92551", \
            "0.015203, 0.0189356, 0.0272472, 0.0463085, 0.0899376, 0.187459, 0.402841, 0.878182, 1.92559", \
            "0.0152225, 0.0189635, 0.0272712, 0.0463463, 0.0898811, 0.18734, 0.402727, 0.878212, 1.92561", \
            "0.015463, 0.0191731, 0.0274394, 0.0463962, 0.0899363, 0.187457, 0.402795, 0.877579, 1.92541", \
            "0.017242, 0.0207468, 0.0285771, 0.0469701, 0.0900719, 0.187466, 0.402741, 0.878209, 1.92446", \
            "0.0200222, 0.0234713, 0.0308806, 0.0485935, 0.0908262, 0.18764, 0.402635, 0.878227, 1.92545", \
            "0.0239208, 0.0277069, 0.0350148, 0.0514574, 0.0922613, 0.188318, 0.403007, 0.878228, 1.92384", \
            "0.0287781, 0.0334243, 0.0415542, 0.0573701, 0.0958526, 0.190096, 0.403735, 0.878389, 1.92545", \
            "0.0351694, 0.0407262, 0.0506437, 0.0673439, 0.103591, 0.194778, 0.407025, 0.879743, 1.92561", \
            "0.0443329, 0.0505242, 0.0624175, 0.0824204, 0.118282, 0.205081, 0.415496, 0.885299, 1.92708" \
          );
        }
        cell_fall ("crell_delay_template_10x9_280fF") {
          index_1 ( \
            "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.001103, 0.002432, 0.005365, 0.01183, 0.0261, 0.05756, 0.127, 0.28" \
          );
          values ( \
            "0.0480996, 0.0519512, 0.0592615, 0.0729181, 0.0995989, 0.15593, 0.27932, 0.551286, 1.15025", \
            "0.0502172, 0.054059, 0.0613611, 0.0750204, 0.101714, 0.158063, 0.281362, 0.553221, 1.15246", \
            "0.0542021, 0.0580243, 0.0653099, 0.0789789, 0.105707, 0.162079, 0.285476, 0.55748, 1.15652", \
            "0.061246, 0.0650425, 0.0723163, 0.0860135, 0.112804, 0.169233, 0.292659, 0.564517, 1.16368", \
            "0.0708465, 0.0748592, 0.0824708, 0.0964618, 0.123407, 0.179889, 0.303382, 0.575188, 1.17445", \
            "0.0811195, 0.0853691, 0.0934188, 0.108229, 0.136168, 0.19297, 0.316366, 0.588234, 1.18737", \
            "0.0915617, 0.0961344, 0.104709, 0.120299, 0.149049, 0.206688, 0.330496, 0.602291, 1.20152", \
            "0.101337, 0.106378, 0.115692, 0.132338, 0.162329, 0.220557, 0.34486, 0.617121, 1.21603", \
            "0.108216, 0.113887, 0.124336, 0.142703, 0.174865, 0.235008, 0.359575, 0.632346, 1.23147", \
            "0.106992, 0.113522, 0.125563, 0.146567, 0.182419, 0.247038, 0.375106, 0.648372, 1.24803" \
          );
        }
        fall_transition ("crell_delay_template_10x9_280fF") {
          index_1 ( \
            "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.001103, 0.002432, 0.005365, 0.01183, 0.0261, 0.05756, 0.127, 0.28" \
          );
          values ( \
            "0.0134172, 0.0167135, 0.023516, 0.0379899, 0.0703373, 0.143976, 0.308678, 0.672723, 1.47483", \
            "0.0134264, 0.0167251, 0.0235327, 0.038003, 0.0703393, 0.143991, 0.308651, 0.672721, 1.47465", \
            "0.0134572, 0.0167628, 0.0235711, 0.0380364, 0.0703542, 0.143998, 0.308667, 0.672727, 1.47471", \
            "0.0136466, 0.0169451, 0.0237314, 0.0381264, 0.0703967, 0.144004, 0.308661, 0.672707, 1.47494", \
            "0.0152045, 0.0185284, 0.0251551, 0.0390923, 0.0707437, 0.144022, 0.308677, 0.672718, 1.47481", \
            "0.0172194, 0.0206192, 0.027459, 0.0416368, 0.0728214, 0.144829, 0.308663, 0.672727, 1.47483", \
            "0.0200267, 0.0234851, 0.0303799, 0.0444665, 0.0752389, 0.146731, 0.309535, 0.672723, 1.4747", \
            "0.0239989, 0.0275638, 0.0345433, 0.0485477, 0.07863, 0.148601, 0.310859, 0.673614, 1.47469", \
            "0.0299065, 0.0337682, 0.0410818, 0.0552576, 0.0849582, 0.152885, 0.312657, 0.674699, 1.47561", \
            "0.0387774, 0.0431474, 0.0512342, 0.0661911, 0.096312, 0.163552, 0.31955, 0.677389, 1.47648" \
          );
        }
      }
    }
  }
}
