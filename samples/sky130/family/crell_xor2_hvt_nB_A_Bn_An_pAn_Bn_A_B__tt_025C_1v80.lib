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
    cell_leakage_power : 0.00431283;
    leakage_power () {
      value : 0.00565223;
      when : "!A&!B";
    }
    leakage_power () {
      value : 0.00284673;
      when : "!A&B";
    }
    leakage_power () {
      value : 0.0028468;
      when : "A&!B";
    }
    leakage_power () {
      value : 0.00590554;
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
      capacitance : 0.00340672;
      rise_capacitance : 0.0033941;
      fall_capacitance : 0.00341935;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("X") {
      direction : output;
      function : "!((!A&!B)|(A&B))";
      max_capacitance : 0.0775794;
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
            "0.0892195, 0.0979146, 0.117204, 0.159892, 0.255052, 0.468454, 0.949603, 2.03552", \
            "0.0920373, 0.100739, 0.120038, 0.162743, 0.257914, 0.471314, 0.95246, 2.03843", \
            "0.0967762, 0.105483, 0.124813, 0.167572, 0.262801, 0.476237, 0.957394, 2.04331", \
            "0.104742, 0.113465, 0.132838, 0.175694, 0.271051, 0.484585, 0.965796, 2.05175", \
            "0.11652, 0.125241, 0.144634, 0.187565, 0.283057, 0.496723, 0.978, 2.06408", \
            "0.13165, 0.140369, 0.159696, 0.202626, 0.298205, 0.512012, 0.993402, 2.07956", \
            "0.150155, 0.158807, 0.178128, 0.221065, 0.316637, 0.530513, 1.01201, 2.0982", \
            "0.171989, 0.18053, 0.199703, 0.242492, 0.338065, 0.551963, 1.03352, 2.11978", \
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
            "0.0717272, 0.0833421, 0.109474, 0.167963, 0.299565, 0.596374, 1.26725, 2.78044", \
            "0.0717445, 0.0833528, 0.109498, 0.167936, 0.299594, 0.596364, 1.26732, 2.78098", \
            "0.0717454, 0.0833907, 0.109437, 0.167964, 0.299665, 0.59644, 1.26699, 2.78089", \
            "0.0717107, 0.0833545, 0.109479, 0.16796, 0.29962, 0.596391, 1.2673, 2.78103", \
            "0.0715191, 0.0831764, 0.109356, 0.167927, 0.299669, 0.596372, 1.26702, 2.781", \
            "0.0714691, 0.0831295, 0.109337, 0.167891, 0.299589, 0.596376, 1.26716, 2.78153", \
            "0.0713525, 0.0829694, 0.109173, 0.167982, 0.299632, 0.596554, 1.26715, 2.78126", \
            "0.0718388, 0.0832641, 0.109273, 0.167964, 0.299871, 0.596677, 1.26725, 2.78116", \
            "0.0739718, 0.08483, 0.110056, 0.168158, 0.299943, 0.596871, 1.2672, 2.78148", \
            "0.0799462, 0.0899878, 0.11342, 0.169371, 0.300384, 0.596905, 1.26746, 2.78045" \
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
            "0.0246028, 0.0294045, 0.0401208, 0.0641145, 0.118675, 0.242988, 0.524736, 1.16081", \
            "0.0246015, 0.0294106, 0.0401198, 0.0640895, 0.118661, 0.243012, 0.524731, 1.16099", \
            "0.0246085, 0.0294146, 0.0401265, 0.0641097, 0.118673, 0.243003, 0.524742, 1.16076", \
            "0.0246192, 0.0294148, 0.0401202, 0.0641058, 0.11868, 0.243013, 0.524789, 1.1609", \
            "0.0246542, 0.0294448, 0.0401347, 0.0641069, 0.118671, 0.243029, 0.524747, 1.16093", \
            "0.0252158, 0.0299495, 0.040515, 0.0643142, 0.118739, 0.243024, 0.524726, 1.16071", \
            "0.0266128, 0.0312885, 0.0417398, 0.0653567, 0.119336, 0.243128, 0.524781, 1.16092", \
            "0.0293673, 0.0338296, 0.0439179, 0.0669489, 0.12035, 0.243711, 0.524845, 1.16094", \
            "0.0342921, 0.0385503, 0.0480783, 0.0700545, 0.122063, 0.24435, 0.525336, 1.16117", \
            "0.0416414, 0.0458562, 0.0550865, 0.075893, 0.125569, 0.24564, 0.525513, 1.1613" \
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
            "0.070546, 0.0821883, 0.108384, 0.167207, 0.29924, 0.596312, 1.2671, 2.7811", \
            "0.0705349, 0.0821588, 0.108373, 0.167213, 0.299294, 0.596505, 1.26674, 2.78081", \
            "0.0705285, 0.0821692, 0.108378, 0.167205, 0.299301, 0.596525, 1.26719, 2.78093", \
            "0.0705243, 0.0821987, 0.108377, 0.167211, 0.299314, 0.596394, 1.26713, 2.78087", \
            "0.0706964, 0.0822524, 0.108386, 0.167194, 0.29931, 0.596534, 1.2672, 2.78133", \
            "0.0736881, 0.0847186, 0.109764, 0.167385, 0.299181, 0.596476, 1.26725, 2.78131", \
            "0.0860677, 0.0964862, 0.119635, 0.173635, 0.300396, 0.596437, 1.26714, 2.78123", \
            "0.109642, 0.12109, 0.145652, 0.197144, 0.314166, 0.598141, 1.26712, 2.78131", \
            "0.150276, 0.163415, 0.191013, 0.246954, 0.360098, 0.621319, 1.26784, 2.78133", \
            "0.214823, 0.230893, 0.263978, 0.328861, 0.452107, 0.699228, 1.29863, 2.78054" \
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
            "0.036109, 0.041148, 0.0525128, 0.078136, 0.134688, 0.259713, 0.541782, 1.17814", \
            "0.0358105, 0.040916, 0.052355, 0.0780597, 0.134677, 0.259794, 0.541785, 1.17831", \
            "0.0357453, 0.0407359, 0.051992, 0.0777506, 0.134606, 0.259755, 0.541768, 1.17854", \
            "0.0383272, 0.0429754, 0.0536508, 0.0784296, 0.134438, 0.259754, 0.541684, 1.17813", \
            "0.0462842, 0.0509927, 0.0612409, 0.084174, 0.137343, 0.259729, 0.541681, 1.17848", \
            "0.0603096, 0.0656116, 0.0769185, 0.100803, 0.149828, 0.264111, 0.541724, 1.17853", \
            "0.0824384, 0.0890021, 0.102649, 0.130086, 0.181786, 0.28438, 0.546261, 1.17838", \
            "0.115625, 0.124133, 0.141635, 0.175722, 0.236297, 0.339537, 0.57517, 1.18075", \
            "0.164952, 0.176112, 0.199005, 0.243158, 0.319958, 0.435852, 0.664682, 1.21667" \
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
            "0.0854026, 0.0934575, 0.111532, 0.152334, 0.245321, 0.456891, 0.936868, 2.02225", \
            "0.0882013, 0.0962985, 0.114446, 0.155327, 0.248336, 0.459887, 0.939817, 2.02524", \
            "0.0926206, 0.100804, 0.119128, 0.160244, 0.253423, 0.465012, 0.944892, 2.03018", \
            "0.099733, 0.108079, 0.126713, 0.168289, 0.261879, 0.473639, 0.953535, 2.03878", \
            "0.11044, 0.118916, 0.137836, 0.179882, 0.273998, 0.486066, 0.966045, 2.05128", \
            "0.124104, 0.132785, 0.152014, 0.194444, 0.289106, 0.501602, 0.98172, 2.06694", \
            "0.140226, 0.148977, 0.168587, 0.212067, 0.307274, 0.520273, 1.00066, 2.08587", \
            "0.160158, 0.168724, 0.18805, 0.231349, 0.327897, 0.541706, 1.02245, 2.10779", \
            "0.182636, 0.191169, 0.210149, 0.252945, 0.349096, 0.564458, 1.04567, 2.13115", \
            "0.203222, 0.212485, 0.231809, 0.274016, 0.369525, 0.584261, 1.06779, 2.15292" \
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
            "0.0700495, 0.0818077, 0.108305, 0.167239, 0.299335, 0.59649, 1.26713, 2.78126", \
            "0.0700646, 0.0818832, 0.108315, 0.167243, 0.299233, 0.596495, 1.26717, 2.78106", \
            "0.0700369, 0.0818606, 0.108292, 0.167254, 0.299239, 0.596374, 1.26716, 2.78078", \
            "0.0698762, 0.081765, 0.108227, 0.167232, 0.299337, 0.596496, 1.26716, 2.78104", \
            "0.0695999, 0.0815084, 0.108065, 0.167204, 0.299323, 0.596483, 1.26717, 2.78132", \
            "0.0664504, 0.0784957, 0.105483, 0.165785, 0.299306, 0.596516, 1.26718, 2.78131", \
            "0.0623644, 0.0745385, 0.101973, 0.162425, 0.296251, 0.596485, 1.26704, 2.78106", \
            "0.0606297, 0.0722454, 0.0987592, 0.158817, 0.29335, 0.592451, 1.2673, 2.78035", \
            "0.0624442, 0.0731762, 0.0981983, 0.156678, 0.290053, 0.589894, 1.26335, 2.78076", \
            "0.0694919, 0.0791501, 0.101875, 0.157121, 0.288555, 0.586832, 1.26034, 2.77759" \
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
            "0.0801697, 0.0845295, 0.09366, 0.112799, 0.154476, 0.248019, 0.459514, 0.937288", \
            "0.0899021, 0.0942814, 0.103461, 0.122674, 0.164403, 0.257957, 0.469448, 0.947258", \
            "0.107154, 0.111577, 0.120852, 0.140208, 0.182067, 0.275677, 0.487161, 0.964919", \
            "0.134037, 0.138667, 0.148231, 0.167884, 0.209944, 0.303639, 0.515161, 0.992905", \
            "0.170469, 0.175367, 0.185423, 0.20578, 0.248505, 0.342301, 0.553805, 1.0315", \
            "0.218278, 0.223704, 0.234532, 0.255796, 0.299108, 0.393452, 0.604978, 1.08261", \
            "0.280025, 0.286341, 0.298606, 0.321408, 0.365843, 0.46033, 0.67229, 1.14977", \
            "0.361019, 0.368533, 0.382876, 0.408558, 0.455103, 0.550154, 0.761807, 1.23982" \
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
            "0.0255147, 0.030182, 0.040641, 0.0642607, 0.118622, 0.242981, 0.524751, 1.1609", \
            "0.0255102, 0.030182, 0.0406454, 0.0642698, 0.118596, 0.242959, 0.524719, 1.16077", \
            "0.0255095, 0.0301891, 0.040632, 0.0642617, 0.118607, 0.242972, 0.524786, 1.16084", \
            "0.025541, 0.0302013, 0.0406396, 0.064249, 0.118573, 0.242924, 0.5246, 1.16106", \
            "0.0256764, 0.0303032, 0.040686, 0.0642505, 0.118609, 0.242945, 0.524784, 1.16077", \
            "0.0270743, 0.0315858, 0.0416954, 0.064793, 0.118726, 0.242923, 0.524663, 1.16083", \
            "0.0297935, 0.0341613, 0.0440226, 0.0667466, 0.119909, 0.243296, 0.524806, 1.16076", \
            "0.0347852, 0.0388912, 0.0482091, 0.0698516, 0.121733, 0.244301, 0.525081, 1.16079", \
            "0.0423853, 0.0464589, 0.0552616, 0.0755284, 0.125049, 0.245584, 0.525914, 1.16105", \
            "0.0524448, 0.0569305, 0.0659561, 0.0850695, 0.131176, 0.248121, 0.526946, 1.16246" \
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
            "0.0756775, 0.0846041, 0.104224, 0.147318, 0.242832, 0.456467, 0.937744, 2.02377", \
            "0.078032, 0.0870334, 0.106832, 0.150207, 0.245987, 0.459814, 0.941178, 2.02726", \
            "0.0827536, 0.0917504, 0.111625, 0.155252, 0.251376, 0.465464, 0.946993, 2.03317", \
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
            "0.067768, 0.079826, 0.106784, 0.166767, 0.299442, 0.596398, 1.26709, 2.78093", \
            "0.0677276, 0.0797924, 0.106764, 0.166769, 0.299402, 0.596627, 1.26695, 2.78086", \
            "0.0676135, 0.0797071, 0.106744, 0.166726, 0.299531, 0.596634, 1.26698, 2.78086", \
            "0.0675484, 0.0795942, 0.1066, 0.166686, 0.299431, 0.596398, 1.26712, 2.78148", \
            "0.0677436, 0.0796321, 0.106463, 0.166514, 0.299502, 0.596645, 1.26715, 2.78086", \
            "0.0728662, 0.0840645, 0.109511, 0.167319, 0.299409, 0.596489, 1.26693, 2.78146", \
            "0.0876106, 0.0987193, 0.122433, 0.176726, 0.302061, 0.596402, 1.26702, 2.78081", \
            "0.113328, 0.125041, 0.151457, 0.205722, 0.32007, 0.599391, 1.26725, 2.78043", \
            "0.158002, 0.170439, 0.198704, 0.260033, 0.373448, 0.626517, 1.26819, 2.7805", \
            "0.227947, 0.244004, 0.275126, 0.344546, 0.473458, 0.711957, 1.30235, 2.78139" \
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
            "0.0348769, 0.0400492, 0.0515632, 0.0774292, 0.134532, 0.259774, 0.541815, 1.17844", \
            "0.0345583, 0.0398, 0.0513941, 0.0773365, 0.134517, 0.259705, 0.541677, 1.17854", \
            "0.033796, 0.0391126, 0.051014, 0.0771981, 0.134478, 0.259724, 0.54171, 1.17854", \
            "0.0349438, 0.0398689, 0.051037, 0.0767876, 0.134422, 0.259718, 0.541797, 1.17846", \
            "0.0413484, 0.0456662, 0.0556762, 0.0794548, 0.134374, 0.259785, 0.541806, 1.17813", \
            "0.053238, 0.0586547, 0.0695476, 0.0911113, 0.140544, 0.259696, 0.541722, 1.17856", \
            "0.071015, 0.0778363, 0.0914994, 0.117465, 0.162901, 0.267558, 0.541726, 1.17833", \
            "0.0968043, 0.105727, 0.123429, 0.156503, 0.211911, 0.302402, 0.548416, 1.17852", \
            "0.133527, 0.145406, 0.168819, 0.212169, 0.284486, 0.386753, 0.59708, 1.18099", \
            "0.185992, 0.202044, 0.233173, 0.290459, 0.386637, 0.518185, 0.735188, 1.23999" \
          );
        }
      }
    }
  }
}
