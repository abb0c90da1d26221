/* Written by Crell from its own ngspice runs; header from the kit's Liberty. */
library ("crell_aoi21_nABC_pBCA__tt_025C_1v80") {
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
  cell ("crell_aoi21_nABC_pBCA") {
    area : 3.6135;
    cell_leakage_power : 1.20501;
    leakage_power () {
      value : 8.99067e-05;
      when : "!A&!B&!C";
    }
    leakage_power () {
      value : 0.000161687;
      when : "!A&!B&C";
    }
    leakage_power () {
      value : 0.000144418;
      when : "!A&B&!C";
    }
    leakage_power () {
      value : 5.38085;
      when : "!A&B&C";
    }
    leakage_power () {
      value : 1.45;
      when : "A&!B&!C";
    }
    leakage_power () {
      value : 1.36846;
      when : "A&!B&C";
    }
    leakage_power () {
      value : 1.36846;
      when : "A&B&!C";
    }
    leakage_power () {
      value : 0.0719001;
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
      capacitance : 0.00214596;
      rise_capacitance : 0.00213854;
      fall_capacitance : 0.00215338;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : input;
      capacitance : 0.00215595;
      rise_capacitance : 0.00215918;
      fall_capacitance : 0.00215271;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("C") {
      direction : input;
      capacitance : 0.00211628;
      rise_capacitance : 0.00214082;
      fall_capacitance : 0.00209174;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "!(A|(B&C))";
      max_capacitance : 0.0945721;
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
            "0.0674823, 0.0741052, 0.0887947, 0.121302, 0.1937, 0.355908, 0.721456, 1.54637", \
            "0.0698292, 0.0764695, 0.091204, 0.123803, 0.19633, 0.358648, 0.724266, 1.54925", \
            "0.0740175, 0.0806536, 0.0954056, 0.128074, 0.200746, 0.363207, 0.72895, 1.55401", \
            "0.0808975, 0.0875043, 0.102219, 0.134892, 0.207653, 0.370296, 0.736185, 1.56125", \
            "0.0919578, 0.0985575, 0.11322, 0.145819, 0.218583, 0.381362, 0.74741, 1.57269", \
            "0.107074, 0.114731, 0.130978, 0.164102, 0.236818, 0.399677, 0.765954, 1.59144", \
            "0.124103, 0.133455, 0.152986, 0.192085, 0.26833, 0.431259, 0.797724, 1.62347", \
            "0.142264, 0.154191, 0.17876, 0.226763, 0.316987, 0.48673, 0.853283, 1.6792", \
            "0.163264, 0.178062, 0.208765, 0.268747, 0.379118, 0.577236, 0.951299, 1.77709", \
            "0.18948, 0.207451, 0.244918, 0.318865, 0.455777, 0.69622, 1.12007, 1.94954" \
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
            "0.0556023, 0.0646548, 0.0851655, 0.13137, 0.235673, 0.470682, 1.00136, 2.19973", \
            "0.0556115, 0.0646583, 0.0851221, 0.131396, 0.235652, 0.470748, 1.00124, 2.19962", \
            "0.05563, 0.0646601, 0.0851308, 0.131399, 0.23562, 0.470584, 1.00122, 2.19955", \
            "0.0557831, 0.0647908, 0.0852164, 0.131407, 0.235673, 0.470601, 1.00122, 2.19972", \
            "0.0585351, 0.06692, 0.0862876, 0.131498, 0.235684, 0.470641, 1.00091, 2.19957", \
            "0.0690828, 0.0764495, 0.0939343, 0.136006, 0.236127, 0.470795, 1.00138, 2.19956", \
            "0.0889246, 0.0965179, 0.114428, 0.152727, 0.245352, 0.471254, 1.00116, 2.19971", \
            "0.123703, 0.130346, 0.146862, 0.188644, 0.275472, 0.485273, 1.00121, 2.19958", \
            "0.168593, 0.176823, 0.195458, 0.241094, 0.337506, 0.533899, 1.01789, 2.19965", \
            "0.230226, 0.239704, 0.261946, 0.311768, 0.426322, 0.642105, 1.08957, 2.21205" \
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
            "0.028189, 0.0306854, 0.0361311, 0.0478997, 0.0735401, 0.130189, 0.257077, 0.542863", \
            "0.0309639, 0.0334703, 0.0389278, 0.0507171, 0.0763732, 0.13303, 0.259931, 0.5457", \
            "0.0359093, 0.038418, 0.0438904, 0.0557045, 0.0813923, 0.138073, 0.264974, 0.550752", \
            "0.0449799, 0.0473657, 0.0527386, 0.064536, 0.0902494, 0.146954, 0.273865, 0.559652", \
            "0.0588697, 0.0619092, 0.0681828, 0.0802857, 0.105871, 0.162569, 0.289483, 0.575238", \
            "0.0764106, 0.0804154, 0.0887068, 0.104745, 0.133559, 0.190027, 0.316846, 0.602544", \
            "0.0983664, 0.103624, 0.114546, 0.135809, 0.174195, 0.238454, 0.364868, 0.650347", \
            "0.125723, 0.13256, 0.146839, 0.174841, 0.225781, 0.311468, 0.449395, 0.734208", \
            "0.15947, 0.168376, 0.18699, 0.223656, 0.290701, 0.404516, 0.58611, 0.881484", \
            "0.200593, 0.212162, 0.236363, 0.284145, 0.371965, 0.521829, 0.763278, 1.13545" \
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
            "0.0254623, 0.0284521, 0.035127, 0.0497983, 0.082332, 0.155755, 0.32192, 0.697493", \
            "0.0251196, 0.0281926, 0.0349709, 0.0497325, 0.0823214, 0.155753, 0.321951, 0.697454", \
            "0.0251746, 0.0280632, 0.0346638, 0.0495911, 0.0822972, 0.155752, 0.321955, 0.697495", \
            "0.0280596, 0.0305812, 0.036387, 0.0499678, 0.0822192, 0.155754, 0.321954, 0.697342", \
            "0.0373613, 0.0393446, 0.0436917, 0.0549911, 0.083671, 0.155739, 0.321898, 0.697481", \
            "0.0517917, 0.0542889, 0.0595797, 0.0701809, 0.0936689, 0.158033, 0.321971, 0.697438", \
            "0.0721642, 0.0753808, 0.0822159, 0.095762, 0.120936, 0.174429, 0.323777, 0.697503", \
            "0.101571, 0.105796, 0.114662, 0.132289, 0.164894, 0.221047, 0.346668, 0.69755", \
            "0.145015, 0.15053, 0.162208, 0.18515, 0.227539, 0.300307, 0.420685, 0.724188", \
            "0.210277, 0.217706, 0.233143, 0.26335, 0.318392, 0.41289, 0.567146, 0.832438" \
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
            "0.0350847, 0.0418434, 0.0566749, 0.0891876, 0.161423, 0.323417, 0.688769, 1.51362", \
            "0.0364795, 0.043254, 0.0581955, 0.0909374, 0.163418, 0.325592, 0.691043, 1.51593", \
            "0.0397189, 0.0463718, 0.0612683, 0.0941489, 0.166901, 0.329305, 0.694897, 1.51988", \
            "0.0467621, 0.0529894, 0.0675205, 0.100272, 0.173168, 0.335827, 0.7016, 1.52671", \
            "0.0569758, 0.0647647, 0.0799817, 0.111992, 0.184657, 0.347418, 0.713432, 1.53859", \
            "0.0682244, 0.078333, 0.0981479, 0.134222, 0.205839, 0.3682, 0.734224, 1.5595", \
            "0.0801571, 0.0929934, 0.11854, 0.165207, 0.244826, 0.405755, 0.771108, 1.59624", \
            "0.0927017, 0.108521, 0.140374, 0.200189, 0.303155, 0.473919, 0.837028, 1.66098", \
            "0.105905, 0.125014, 0.163783, 0.237728, 0.369648, 0.586475, 0.955558, 1.77608", \
            "0.118073, 0.141428, 0.188342, 0.278184, 0.441718, 0.720658, 1.16583, 1.98163" \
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
            "0.0430308, 0.0522398, 0.0728765, 0.119042, 0.223225, 0.458007, 0.988108, 2.18623", \
            "0.0427966, 0.0521029, 0.0728295, 0.119022, 0.223166, 0.458006, 0.988397, 2.18625", \
            "0.0422011, 0.0516449, 0.0726186, 0.119039, 0.223222, 0.458009, 0.988418, 2.18624", \
            "0.0450031, 0.0531106, 0.0724633, 0.118916, 0.223059, 0.457996, 0.988134, 2.18627", \
            "0.0543981, 0.0612302, 0.0779971, 0.119819, 0.223185, 0.458044, 0.988372, 2.18552", \
            "0.068125, 0.0773617, 0.0943822, 0.130599, 0.224746, 0.457873, 0.988395, 2.18597", \
            "0.0860228, 0.0972807, 0.119432, 0.159671, 0.242114, 0.459006, 0.988381, 2.1863", \
            "0.111293, 0.125078, 0.152806, 0.203723, 0.290922, 0.482793, 0.98843, 2.18513", \
            "0.148808, 0.16499, 0.198518, 0.262527, 0.373315, 0.560667, 1.01375, 2.18617", \
            "0.207615, 0.226268, 0.26522, 0.342463, 0.483069, 0.714644, 1.12871, 2.20247" \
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
            "0.0255308, 0.0293654, 0.0378235, 0.0565058, 0.0982452, 0.192038, 0.403669, 0.881597", \
            "0.0279141, 0.0317993, 0.0403631, 0.0591785, 0.101033, 0.194909, 0.406604, 0.884469", \
            "0.0322716, 0.0361814, 0.0448152, 0.0637747, 0.105776, 0.199764, 0.411522, 0.889464", \
            "0.0399786, 0.0441933, 0.0527708, 0.071808, 0.113963, 0.208091, 0.419929, 0.897927", \
            "0.0497543, 0.0553519, 0.0662372, 0.0861148, 0.12831, 0.222558, 0.434512, 0.91254", \
            "0.0616125, 0.0689599, 0.0833388, 0.109256, 0.153747, 0.24792, 0.459917, 0.938022", \
            "0.0762997, 0.0857801, 0.104474, 0.138364, 0.195733, 0.292706, 0.504487, 0.982522", \
            "0.0945339, 0.106779, 0.13082, 0.174777, 0.24959, 0.370225, 0.582931, 1.06047", \
            "0.11677, 0.132611, 0.1637, 0.220327, 0.317139, 0.474552, 0.721704, 1.19749", \
            "0.14353, 0.163879, 0.204027, 0.277123, 0.402099, 0.605903, 0.928679, 1.43905" \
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
            "0.0204501, 0.0252412, 0.036075, 0.0605332, 0.115795, 0.240499, 0.52199, 1.15831", \
            "0.0204368, 0.0252323, 0.036073, 0.0605327, 0.115788, 0.240442, 0.522043, 1.15802", \
            "0.0205801, 0.0251887, 0.03606, 0.0605311, 0.115783, 0.240499, 0.52219, 1.15822", \
            "0.0237113, 0.0275885, 0.0370662, 0.0604785, 0.115789, 0.240431, 0.522039, 1.15828", \
            "0.0310781, 0.0353368, 0.0436093, 0.0636999, 0.115794, 0.240449, 0.522165, 1.15807", \
            "0.0417985, 0.0469941, 0.0572988, 0.0765908, 0.121557, 0.240407, 0.52206, 1.1581", \
            "0.0580766, 0.0645038, 0.0772298, 0.100916, 0.143502, 0.247908, 0.522099, 1.1581", \
            "0.0829809, 0.0910652, 0.106911, 0.136211, 0.187884, 0.28181, 0.528317, 1.15812", \
            "0.121354, 0.131727, 0.151845, 0.188447, 0.252494, 0.361953, 0.576181, 1.16107", \
            "0.181347, 0.194681, 0.220545, 0.267278, 0.347248, 0.482434, 0.710988, 1.21878" \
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
            "0.0498685, 0.0564236, 0.0709936, 0.103328, 0.175556, 0.337633, 0.70309, 1.52801", \
            "0.0514367, 0.0580409, 0.0726985, 0.10515, 0.177487, 0.339651, 0.705146, 1.53", \
            "0.054697, 0.0613241, 0.0760435, 0.108608, 0.181088, 0.343355, 0.708957, 1.5339", \
            "0.0612496, 0.0678191, 0.0824855, 0.115059, 0.187635, 0.350025, 0.715687, 1.54073", \
            "0.0739868, 0.0804076, 0.0947236, 0.127044, 0.199479, 0.361904, 0.727647, 1.55265", \
            "0.0910185, 0.0993305, 0.116302, 0.149184, 0.221015, 0.383052, 0.748696, 1.57373", \
            "0.110259, 0.120973, 0.142869, 0.184687, 0.260163, 0.421025, 0.785922, 1.61059", \
            "0.13125, 0.144696, 0.172503, 0.22632, 0.32262, 0.489486, 0.852259, 1.67573", \
            "0.154419, 0.170809, 0.205005, 0.272471, 0.39605, 0.604961, 0.97127, 1.79123", \
            "0.180436, 0.200187, 0.241417, 0.323454, 0.477664, 0.746131, 1.18286, 1.99737" \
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
            "0.0554337, 0.0645532, 0.0850886, 0.131395, 0.235636, 0.470786, 1.00116, 2.19971", \
            "0.0553568, 0.0645048, 0.0850676, 0.131336, 0.235674, 0.470796, 1.00111, 2.19955", \
            "0.0551357, 0.0643598, 0.0850092, 0.131383, 0.235649, 0.470728, 1.00123, 2.19874", \
            "0.055333, 0.0641273, 0.0846283, 0.13133, 0.235697, 0.470449, 1.00089, 2.19883", \
            "0.061316, 0.0691462, 0.0874361, 0.131337, 0.235534, 0.470721, 1.00124, 2.19978", \
            "0.0763771, 0.0844538, 0.100593, 0.139468, 0.236402, 0.470606, 1.00138, 2.19928", \
            "0.0954895, 0.105939, 0.126804, 0.16554, 0.251331, 0.471286, 1.00142, 2.19955", \
            "0.12199, 0.135225, 0.161689, 0.210774, 0.296996, 0.49279, 1.00075, 2.19948", \
            "0.157899, 0.174519, 0.207924, 0.270784, 0.379538, 0.567511, 1.02414, 2.19945", \
            "0.209587, 0.229628, 0.270774, 0.349561, 0.48968, 0.719826, 1.13719, 2.21407" \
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
            "0.0316737, 0.0354595, 0.0438488, 0.0624622, 0.104148, 0.197905, 0.409549, 0.88745", \
            "0.0343489, 0.0382028, 0.0467009, 0.0654387, 0.107226, 0.201053, 0.412728, 0.8906", \
            "0.0385791, 0.0424945, 0.0511109, 0.0700076, 0.111943, 0.205875, 0.417582, 0.895542", \
            "0.0454989, 0.0494983, 0.0582008, 0.0772672, 0.119403, 0.21348, 0.425287, 0.903275", \
            "0.0552514, 0.060022, 0.0698559, 0.0895687, 0.131955, 0.226257, 0.438207, 0.916305", \
            "0.0680965, 0.0741489, 0.0862511, 0.109369, 0.153638, 0.248303, 0.460523, 0.938753", \
            "0.0839656, 0.0919793, 0.107805, 0.136961, 0.188923, 0.286583, 0.499266, 0.97775", \
            "0.102869, 0.113642, 0.134756, 0.173102, 0.238659, 0.350953, 0.56663, 1.04569", \
            "0.124654, 0.139205, 0.167562, 0.218598, 0.304483, 0.444153, 0.683047, 1.16388", \
            "0.14997, 0.169245, 0.206902, 0.274727, 0.388297, 0.569709, 0.859922, 1.36901" \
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
            "0.0204547, 0.0252407, 0.0360723, 0.0605333, 0.115783, 0.240486, 0.522059, 1.15852", \
            "0.0204544, 0.0252456, 0.0360754, 0.0605312, 0.115752, 0.240487, 0.522223, 1.15852", \
            "0.0205236, 0.0252688, 0.0360822, 0.0605323, 0.115786, 0.24049, 0.52205, 1.1585", \
            "0.022072, 0.0264109, 0.0365827, 0.0605487, 0.115785, 0.240494, 0.522073, 1.15852", \
            "0.027083, 0.031173, 0.0401914, 0.0623231, 0.115842, 0.240494, 0.522047, 1.15846", \
            "0.0359624, 0.0402761, 0.0496203, 0.069915, 0.119214, 0.240413, 0.522123, 1.15852", \
            "0.0503531, 0.0552861, 0.0656255, 0.0870285, 0.132604, 0.245132, 0.52209, 1.15838", \
            "0.0731144, 0.0789619, 0.0910837, 0.115219, 0.163201, 0.265969, 0.526675, 1.15853", \
            "0.108795, 0.115897, 0.130626, 0.15936, 0.213502, 0.31962, 0.555922, 1.16084", \
            "0.163468, 0.172493, 0.191116, 0.226879, 0.291768, 0.410212, 0.644335, 1.19652" \
          );
        }
      }
    }
  }
}
