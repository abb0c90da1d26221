/* Written by Crell from its own ngspice runs; header from the kit's Liberty. */
library ("crell_xor2_hvt_nB_A_Bn_An_pAn_Bn_A_B__tt_025C_1v80") {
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
  cell ("crell_xor2_hvt_nB_A_Bn_An_pAn_Bn_A_B") {
    area : 6.3802;
    cell_leakage_power : 0.0043128;
    leakage_power () {
      value : 0.00565202;
      when : "!A&!B";
    }
    leakage_power () {
      value : 0.00284677;
      when : "!A&B";
    }
    leakage_power () {
      value : 0.00284677;
      when : "A&!B";
    }
    leakage_power () {
      value : 0.00590564;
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
      capacitance : 0.00336509;
      rise_capacitance : 0.00337491;
      fall_capacitance : 0.00335528;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : input;
      capacitance : 0.00340703;
      rise_capacitance : 0.00339471;
      fall_capacitance : 0.00341935;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("X") {
      direction : output;
      function : "!((!A&!B)|(A&B))";
      max_capacitance : 0.0775458;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B";
        sdf_cond : "B==1'b0";
        cell_rise ("crell_delay_template") {
          index_1 ( \
            "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.001129, 0.002551, 0.005762, 0.01302, 0.0294, 0.06641, 0.15" \
          );
          values ( \
            "0.0892211, 0.0979146, 0.117204, 0.159892, 0.255052, 0.468454, 0.949603, 2.03556", \
            "0.0920377, 0.100739, 0.120038, 0.162743, 0.257915, 0.471323, 0.952463, 2.03844", \
            "0.0967762, 0.105483, 0.124813, 0.167572, 0.262801, 0.476247, 0.957394, 2.04342", \
            "0.104742, 0.113465, 0.132838, 0.175694, 0.271051, 0.484585, 0.965796, 2.05175", \
            "0.11652, 0.125241, 0.144634, 0.187565, 0.283057, 0.496723, 0.978014, 2.0641", \
            "0.13165, 0.140369, 0.159696, 0.202626, 0.298205, 0.512012, 0.993402, 2.07956", \
            "0.150155, 0.158807, 0.178128, 0.221065, 0.316637, 0.530513, 1.01201, 2.0982", \
            "0.171989, 0.18053, 0.199703, 0.242492, 0.338065, 0.551963, 1.03352, 2.11979", \
            "0.195946, 0.204382, 0.223322, 0.265833, 0.361171, 0.575068, 1.05657, 2.14294", \
            "0.218661, 0.227197, 0.246031, 0.288145, 0.383071, 0.596679, 1.07818, 2.16424" \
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
            "0.0717454, 0.0833634, 0.10949, 0.167963, 0.299649, 0.596661, 1.26725, 2.78095", \
            "0.0717693, 0.0833877, 0.109498, 0.167956, 0.299677, 0.596646, 1.26732, 2.78098", \
            "0.0717454, 0.083395, 0.109478, 0.167964, 0.299665, 0.59647, 1.26727, 2.78153", \
            "0.0717172, 0.0833545, 0.109479, 0.16796, 0.29967, 0.596579, 1.2673, 2.78103", \
            "0.0715191, 0.0831765, 0.109357, 0.167927, 0.299669, 0.596576, 1.26702, 2.78154", \
            "0.0714691, 0.0831417, 0.109337, 0.167905, 0.299656, 0.596583, 1.26716, 2.78153", \
            "0.0713525, 0.0829987, 0.109173, 0.167992, 0.299709, 0.596633, 1.26715, 2.7813", \
            "0.0718436, 0.0832641, 0.109274, 0.167964, 0.299871, 0.596677, 1.26725, 2.78123", \
            "0.0739828, 0.0848537, 0.110056, 0.168158, 0.29999, 0.596871, 1.2672, 2.78148", \
            "0.07995, 0.0899878, 0.113426, 0.169379, 0.300384, 0.596905, 1.26748, 2.78052" \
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
            "0.0812161, 0.0855575, 0.0947443, 0.114122, 0.156182, 0.250009, 0.461674, 0.939586", \
            "0.0840227, 0.0883684, 0.0975572, 0.116949, 0.15899, 0.252818, 0.464472, 0.942391", \
            "0.0893232, 0.0936703, 0.102882, 0.122286, 0.164351, 0.258168, 0.469824, 0.947728", \
            "0.099069, 0.10343, 0.112667, 0.132126, 0.174227, 0.268071, 0.479716, 0.957632", \
            "0.116416, 0.120806, 0.130112, 0.149681, 0.191896, 0.285784, 0.497447, 0.97537", \
            "0.143514, 0.148004, 0.157483, 0.177281, 0.21971, 0.313719, 0.525455, 1.00335", \
            "0.180119, 0.184792, 0.194608, 0.214915, 0.257855, 0.352076, 0.563905, 1.04185", \
            "0.228514, 0.233509, 0.243822, 0.26478, 0.308318, 0.403051, 0.615028, 1.09303", \
            "0.291477, 0.297106, 0.308382, 0.330447, 0.374967, 0.4701, 0.682481, 1.1606", \
            "0.374246, 0.380884, 0.393841, 0.417929, 0.464139, 0.560111, 0.772604, 1.25107" \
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
            "0.0247541, 0.0295412, 0.0402209, 0.0641717, 0.118694, 0.243013, 0.524786, 1.16094", \
            "0.0247543, 0.0295408, 0.0402186, 0.0641721, 0.118691, 0.243041, 0.524782, 1.16099", \
            "0.0247554, 0.0295406, 0.0402148, 0.0641712, 0.118697, 0.243032, 0.524782, 1.16076", \
            "0.024764, 0.0295408, 0.040212, 0.0641618, 0.118703, 0.243038, 0.524792, 1.1609", \
            "0.024792, 0.0295695, 0.0402315, 0.0641619, 0.118702, 0.243029, 0.524799, 1.16093", \
            "0.0254763, 0.0301669, 0.040678, 0.0644096, 0.118784, 0.243035, 0.524796, 1.16103", \
            "0.0270393, 0.0316353, 0.0419992, 0.0655138, 0.1194, 0.243139, 0.524781, 1.16102", \
            "0.0300568, 0.0344185, 0.0443394, 0.0672028, 0.120474, 0.243726, 0.524939, 1.16104", \
            "0.0352796, 0.039424, 0.0487755, 0.0705087, 0.122266, 0.244412, 0.525336, 1.16117", \
            "0.0428931, 0.0469802, 0.0560401, 0.0765504, 0.125885, 0.245724, 0.525586, 1.16132" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        sdf_cond : "B==1'b1";
        cell_rise ("crell_delay_template") {
          index_1 ( \
            "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.001129, 0.002551, 0.005762, 0.01302, 0.0294, 0.06641, 0.15" \
          );
          values ( \
            "0.0929343, 0.101445, 0.120452, 0.162834, 0.257759, 0.471039, 0.952104, 2.03807", \
            "0.0956888, 0.104243, 0.123325, 0.165804, 0.260821, 0.474154, 0.955239, 2.04122", \
            "0.100871, 0.109461, 0.128619, 0.17122, 0.26637, 0.479805, 0.960976, 2.04703", \
            "0.110249, 0.118847, 0.138037, 0.180732, 0.276041, 0.48963, 0.970895, 2.05694", \
            "0.126005, 0.13458, 0.153743, 0.196453, 0.291871, 0.505624, 0.987041, 2.0732", \
            "0.151575, 0.160175, 0.179312, 0.221964, 0.317393, 0.531302, 1.01291, 2.09917", \
            "0.189161, 0.199154, 0.220518, 0.264612, 0.360067, 0.574063, 1.05587, 2.14234", \
            "0.240246, 0.252647, 0.278658, 0.33096, 0.433236, 0.647607, 1.12971, 2.21648", \
            "0.305534, 0.322159, 0.356461, 0.422978, 0.546277, 0.775024, 1.25808, 2.34545", \
            "0.385094, 0.407833, 0.454731, 0.544455, 0.703433, 0.97827, 1.48099, 2.56987" \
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
            "0.070546, 0.0821883, 0.108384, 0.167207, 0.299302, 0.596388, 1.2671, 2.78112", \
            "0.0705349, 0.0821588, 0.108373, 0.167213, 0.299297, 0.596505, 1.26721, 2.78107", \
            "0.0705285, 0.0821692, 0.108378, 0.167205, 0.299301, 0.596527, 1.26719, 2.78128", \
            "0.0705243, 0.0821987, 0.108377, 0.167211, 0.299314, 0.59651, 1.26713, 2.78101", \
            "0.0707265, 0.0823154, 0.108395, 0.167194, 0.29931, 0.596534, 1.26722, 2.78154", \
            "0.0752778, 0.0861363, 0.110809, 0.167617, 0.299296, 0.596488, 1.26725, 2.78144", \
            "0.0896389, 0.1, 0.1225, 0.175377, 0.30093, 0.596437, 1.26717, 2.78123", \
            "0.115514, 0.126709, 0.150575, 0.201062, 0.316234, 0.598415, 1.26732, 2.78131", \
            "0.158581, 0.171405, 0.198133, 0.252735, 0.364285, 0.623041, 1.26802, 2.78141", \
            "0.223915, 0.239682, 0.272261, 0.33562, 0.457733, 0.702727, 1.2997, 2.78085" \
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
            "0.0409301, 0.045336, 0.0546035, 0.0743289, 0.117308, 0.212278, 0.424856, 0.903374", \
            "0.0436762, 0.0480821, 0.0573511, 0.0770865, 0.120068, 0.215049, 0.427631, 0.906144", \
            "0.0480764, 0.0525054, 0.0618078, 0.0815597, 0.124567, 0.219555, 0.432144, 0.910663", \
            "0.055272, 0.0597231, 0.0690935, 0.0889009, 0.131959, 0.226987, 0.439593, 0.918126", \
            "0.0674334, 0.0720965, 0.0816344, 0.101453, 0.144622, 0.239744, 0.452407, 0.930965", \
            "0.0848981, 0.0902881, 0.101206, 0.12285, 0.16655, 0.261902, 0.474713, 0.953347", \
            "0.107687, 0.114499, 0.128091, 0.154112, 0.203409, 0.300354, 0.513549, 0.992403", \
            "0.134622, 0.14364, 0.161621, 0.195523, 0.25645, 0.365597, 0.581045, 1.06045", \
            "0.163234, 0.175389, 0.199663, 0.245358, 0.325985, 0.460971, 0.697265, 1.17863", \
            "0.188504, 0.204886, 0.237984, 0.300132, 0.409143, 0.587504, 0.874701, 1.38301" \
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
            "0.0361794, 0.041208, 0.0525479, 0.0781507, 0.134725, 0.25978, 0.541763, 1.17854", \
            "0.036109, 0.041148, 0.0525128, 0.078136, 0.134688, 0.25976, 0.541782, 1.17857", \
            "0.0358105, 0.040916, 0.052355, 0.0780597, 0.134677, 0.259794, 0.541785, 1.17853", \
            "0.0357453, 0.0407359, 0.051992, 0.0777506, 0.134606, 0.259757, 0.541768, 1.17854", \
            "0.0384147, 0.0430235, 0.0536508, 0.0784296, 0.134438, 0.259773, 0.541684, 1.17849", \
            "0.0467121, 0.0514016, 0.061613, 0.0843674, 0.137533, 0.259729, 0.541716, 1.17854", \
            "0.0611389, 0.0664317, 0.0776252, 0.101374, 0.150415, 0.264366, 0.541724, 1.17853", \
            "0.083717, 0.0902434, 0.103778, 0.131014, 0.182826, 0.285013, 0.546261, 1.17857", \
            "0.117404, 0.125833, 0.143139, 0.177019, 0.237709, 0.340577, 0.575404, 1.18075", \
            "0.167048, 0.17813, 0.200796, 0.244732, 0.321591, 0.437371, 0.665685, 1.21701" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A";
        sdf_cond : "A==1'b0";
        cell_rise ("crell_delay_template") {
          index_1 ( \
            "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.001129, 0.002551, 0.005762, 0.01302, 0.0294, 0.06641, 0.15" \
          );
          values ( \
            "0.0874645, 0.0957445, 0.114228, 0.155635, 0.249281, 0.461397, 0.941708, 2.0272", \
            "0.089819, 0.0981014, 0.116592, 0.158006, 0.251613, 0.463646, 0.943877, 2.02938", \
            "0.093786, 0.102125, 0.120741, 0.162334, 0.256086, 0.46815, 0.948365, 2.03382", \
            "0.10048, 0.108943, 0.127821, 0.169826, 0.263991, 0.476274, 0.956526, 2.04206", \
            "0.110875, 0.119441, 0.138543, 0.180952, 0.275619, 0.488253, 0.968609, 2.05408", \
            "0.124346, 0.133073, 0.152426, 0.195136, 0.290281, 0.503377, 0.983927, 2.06948", \
            "0.140344, 0.149124, 0.168793, 0.212462, 0.308057, 0.52162, 1.00249, 2.08812", \
            "0.160224, 0.168804, 0.18815, 0.23153, 0.328362, 0.542642, 1.02393, 2.10961", \
            "0.18267, 0.191208, 0.210204, 0.253006, 0.349301, 0.564992, 1.04675, 2.1329", \
            "0.203261, 0.212509, 0.231833, 0.274047, 0.369588, 0.584511, 1.06842, 2.15407" \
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
            "0.0701796, 0.0819467, 0.108348, 0.167259, 0.299335, 0.596494, 1.26727, 2.78126", \
            "0.0701752, 0.0819276, 0.10836, 0.167255, 0.299315, 0.5965, 1.26723, 2.78156", \
            "0.0701181, 0.0818918, 0.108353, 0.167254, 0.299254, 0.5965, 1.26717, 2.7808", \
            "0.0699602, 0.0818107, 0.108278, 0.167249, 0.299337, 0.596496, 1.26721, 2.78156", \
            "0.0696617, 0.0815498, 0.108084, 0.167213, 0.299327, 0.596489, 1.26717, 2.78132", \
            "0.0664632, 0.0784972, 0.105536, 0.165855, 0.299309, 0.596537, 1.26718, 2.78131", \
            "0.0623732, 0.0745552, 0.102012, 0.162527, 0.296251, 0.596499, 1.26716, 2.78156", \
            "0.0607181, 0.0722607, 0.0987592, 0.158818, 0.293447, 0.592656, 1.2673, 2.78103", \
            "0.0626881, 0.073351, 0.09835, 0.156719, 0.290069, 0.589894, 1.26335, 2.78151", \
            "0.0696117, 0.0793066, 0.102013, 0.157239, 0.288607, 0.586832, 1.26041, 2.77776" \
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
            "0.0720804, 0.0764201, 0.0855039, 0.104599, 0.146265, 0.239824, 0.451318, 0.929143", \
            "0.0748742, 0.0792237, 0.0883242, 0.107433, 0.149102, 0.24265, 0.454153, 0.931988", \
            "0.0801697, 0.0845295, 0.09366, 0.112799, 0.154476, 0.248019, 0.459514, 0.937313", \
            "0.0899021, 0.0942814, 0.103461, 0.122674, 0.164403, 0.257957, 0.469448, 0.947258", \
            "0.107154, 0.111577, 0.120852, 0.140208, 0.182067, 0.275677, 0.487161, 0.964919", \
            "0.134037, 0.138667, 0.148231, 0.167884, 0.209944, 0.303639, 0.515161, 0.99293", \
            "0.170476, 0.175368, 0.185423, 0.20578, 0.248505, 0.342301, 0.553805, 1.03154", \
            "0.218295, 0.223704, 0.234532, 0.255797, 0.299108, 0.393452, 0.604978, 1.08263", \
            "0.280025, 0.286341, 0.298606, 0.321408, 0.365843, 0.460334, 0.67229, 1.1498", \
            "0.361019, 0.368537, 0.382876, 0.408558, 0.455103, 0.550154, 0.761807, 1.23982" \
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
            "0.0255174, 0.0301936, 0.0406571, 0.0642684, 0.118626, 0.243002, 0.524752, 1.1609", \
            "0.0255155, 0.0301843, 0.0406505, 0.0642698, 0.118596, 0.242969, 0.524721, 1.16096", \
            "0.0255194, 0.0301891, 0.0406414, 0.0642617, 0.118607, 0.243009, 0.524786, 1.16095", \
            "0.025541, 0.0302013, 0.0406396, 0.0642496, 0.118583, 0.243008, 0.524788, 1.16107", \
            "0.0256772, 0.0303062, 0.0406949, 0.0642611, 0.118609, 0.242966, 0.524788, 1.1608", \
            "0.0270762, 0.0315868, 0.0417046, 0.0647957, 0.11875, 0.242961, 0.524799, 1.16092", \
            "0.0298083, 0.0341788, 0.0440234, 0.0667466, 0.119909, 0.243297, 0.524806, 1.16103", \
            "0.0347852, 0.0388992, 0.0482277, 0.0698787, 0.121735, 0.244342, 0.525129, 1.1611", \
            "0.0423853, 0.0464822, 0.055318, 0.0755284, 0.125052, 0.24561, 0.525999, 1.16118", \
            "0.0524488, 0.0569305, 0.0659644, 0.0850695, 0.131198, 0.248122, 0.526946, 1.16246" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A";
        sdf_cond : "A==1'b1";
        cell_rise ("crell_delay_template") {
          index_1 ( \
            "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.001129, 0.002551, 0.005762, 0.01302, 0.0294, 0.06641, 0.15" \
          );
          values ( \
            "0.0756775, 0.0846041, 0.104224, 0.147318, 0.242832, 0.456467, 0.937744, 2.02431", \
            "0.078032, 0.0870334, 0.106832, 0.150207, 0.245987, 0.459814, 0.941185, 2.02785", \
            "0.0827536, 0.0917504, 0.111625, 0.155252, 0.251376, 0.465464, 0.946993, 2.03372", \
            "0.0917767, 0.100678, 0.120467, 0.164184, 0.260636, 0.475098, 0.956863, 2.04324", \
            "0.107319, 0.116108, 0.135689, 0.179246, 0.275845, 0.490688, 0.972841, 2.05937", \
            "0.132021, 0.141276, 0.160904, 0.204179, 0.300635, 0.515741, 0.998286, 2.08522", \
            "0.165531, 0.176664, 0.199768, 0.246282, 0.342616, 0.557736, 1.04073, 2.12802", \
            "0.20997, 0.224303, 0.253087, 0.309063, 0.415099, 0.630514, 1.1138, 2.20162", \
            "0.263894, 0.283945, 0.322755, 0.395289, 0.524403, 0.757258, 1.24139, 2.32987", \
            "0.325208, 0.355125, 0.409033, 0.507465, 0.675744, 0.957413, 1.46363, 2.55371" \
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
            "0.067768, 0.079826, 0.106784, 0.166767, 0.299495, 0.596499, 1.26709, 2.78123", \
            "0.0677276, 0.0797924, 0.106764, 0.166769, 0.299462, 0.596627, 1.2671, 2.78128", \
            "0.0676135, 0.0797071, 0.106744, 0.166726, 0.299531, 0.596634, 1.267, 2.78132", \
            "0.0675484, 0.0795942, 0.1066, 0.166686, 0.299431, 0.596583, 1.26712, 2.78148", \
            "0.0677436, 0.0796321, 0.106463, 0.166514, 0.299502, 0.596645, 1.26715, 2.78124", \
            "0.0735668, 0.0841588, 0.109542, 0.167402, 0.299409, 0.596629, 1.26716, 2.78146", \
            "0.0907629, 0.100226, 0.123402, 0.17752, 0.302411, 0.596585, 1.26704, 2.78127", \
            "0.121305, 0.12971, 0.153288, 0.207688, 0.321421, 0.599822, 1.26725, 2.78123", \
            "0.171596, 0.181027, 0.202395, 0.262518, 0.375889, 0.627507, 1.26847, 2.781", \
            "0.245343, 0.258895, 0.282986, 0.346507, 0.476017, 0.71354, 1.30303, 2.78139" \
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
            "0.0326664, 0.0372973, 0.0468222, 0.0666465, 0.109653, 0.204649, 0.417241, 0.895759", \
            "0.0350976, 0.0397333, 0.0492797, 0.0691271, 0.112148, 0.20715, 0.419749, 0.898273", \
            "0.0395605, 0.04418, 0.0537466, 0.0736317, 0.116686, 0.211712, 0.424324, 0.902851", \
            "0.0479466, 0.0523395, 0.0618126, 0.0817195, 0.124823, 0.219883, 0.432515, 0.911053", \
            "0.0620632, 0.0670136, 0.0766747, 0.0961695, 0.13927, 0.234362, 0.447015, 0.925563", \
            "0.0795113, 0.0859244, 0.0984556, 0.121625, 0.164852, 0.259871, 0.4725, 0.951041", \
            "0.100175, 0.10858, 0.125038, 0.155579, 0.208941, 0.304785, 0.517201, 0.995646", \
            "0.123242, 0.134267, 0.156049, 0.196543, 0.267196, 0.383231, 0.595725, 1.07376", \
            "0.146401, 0.160868, 0.189688, 0.24346, 0.337446, 0.491056, 0.733935, 1.21069", \
            "0.164998, 0.183616, 0.221746, 0.292892, 0.417772, 0.622149, 0.942674, 1.45132" \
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
            "0.0348769, 0.0400492, 0.0515632, 0.0774292, 0.134532, 0.259774, 0.541815, 1.1785", \
            "0.0345583, 0.0398, 0.0513941, 0.0773365, 0.134517, 0.259761, 0.541733, 1.17854", \
            "0.033796, 0.0391126, 0.051014, 0.0771981, 0.134478, 0.259805, 0.54171, 1.17854", \
            "0.0349438, 0.0398689, 0.051037, 0.0767876, 0.134422, 0.259718, 0.541809, 1.17854", \
            "0.0413484, 0.0456662, 0.0556762, 0.0794548, 0.134406, 0.259785, 0.541806, 1.17848", \
            "0.053238, 0.0586547, 0.0695476, 0.0911113, 0.140546, 0.259696, 0.541722, 1.17856", \
            "0.071015, 0.0778363, 0.0914994, 0.117465, 0.16295, 0.267558, 0.541731, 1.17833", \
            "0.0968043, 0.105727, 0.123436, 0.156503, 0.211936, 0.302402, 0.548416, 1.17852", \
            "0.133534, 0.145417, 0.168826, 0.212169, 0.284492, 0.386761, 0.597236, 1.18108", \
            "0.186075, 0.202045, 0.233173, 0.290459, 0.386637, 0.518238, 0.735188, 1.23999" \
          );
        }
      }
    }
  }
}
