/* Written by Crell from its own ngspice runs; header from the kit's Liberty. */
library ("crell_oai21_t1__tt_125C_1v80") {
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
    cell_leakage_power : 30.1314;
    leakage_power () {
      value : 0.0677898;
      when : "!A&!B&!C";
    }
    leakage_power () {
      value : 0.119903;
      when : "!A&!B&C";
    }
    leakage_power () {
      value : 0.119903;
      when : "!A&B&!C";
    }
    leakage_power () {
      value : 0.120622;
      when : "!A&B&C";
    }
    leakage_power () {
      value : 0.123399;
      when : "A&!B&!C";
    }
    leakage_power () {
      value : 81.8533;
      when : "A&!B&C";
    }
    leakage_power () {
      value : 103.316;
      when : "A&B&!C";
    }
    leakage_power () {
      value : 55.3302;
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
      capacitance : 0.00216944;
      rise_capacitance : 0.00218735;
      fall_capacitance : 0.00215153;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : input;
      capacitance : 0.0022063;
      rise_capacitance : 0.00220854;
      fall_capacitance : 0.00220407;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("C") {
      direction : input;
      capacitance : 0.00219737;
      rise_capacitance : 0.00219138;
      fall_capacitance : 0.00220336;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "!(A&(B|C))";
      max_capacitance : 0.0893174;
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
            "0.0347007, 0.0380738, 0.0455464, 0.0620548, 0.0987686, 0.180947, 0.36608, 0.784261", \
            "0.0368465, 0.0402368, 0.0477439, 0.0643022, 0.101069, 0.183303, 0.368432, 0.786584", \
            "0.0408627, 0.0442547, 0.0517719, 0.068362, 0.105179, 0.187442, 0.372634, 0.790763", \
            "0.0483668, 0.0517146, 0.0591768, 0.0757121, 0.112511, 0.194792, 0.379997, 0.79813", \
            "0.0599043, 0.0640034, 0.0724378, 0.0890591, 0.125658, 0.207822, 0.39298, 0.811072", \
            "0.0730404, 0.0783694, 0.0893755, 0.110682, 0.149305, 0.231012, 0.41585, 0.833784", \
            "0.0876001, 0.0943539, 0.108453, 0.136163, 0.18636, 0.272432, 0.456422, 0.873738", \
            "0.103805, 0.112134, 0.129685, 0.164661, 0.22965, 0.340212, 0.528604, 0.94428", \
            "0.121601, 0.131843, 0.153429, 0.196602, 0.278145, 0.421418, 0.654107, 1.06949", \
            "0.139671, 0.152379, 0.179121, 0.232299, 0.332741, 0.512789, 0.815801, 1.29231" \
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
            "0.0456405, 0.0504822, 0.0614374, 0.0860181, 0.141166, 0.265326, 0.546317, 1.18074", \
            "0.0455877, 0.0504425, 0.0614324, 0.0860075, 0.141148, 0.265301, 0.546295, 1.18073", \
            "0.0456711, 0.050376, 0.0613581, 0.0860091, 0.14115, 0.265421, 0.546317, 1.18073", \
            "0.049223, 0.0533743, 0.0631198, 0.0862732, 0.141136, 0.265462, 0.546117, 1.1807", \
            "0.0593909, 0.0629289, 0.0713359, 0.0916246, 0.142061, 0.265423, 0.546342, 1.18031", \
            "0.0788113, 0.0827073, 0.0909467, 0.108133, 0.152194, 0.266354, 0.546316, 1.18017", \
            "0.104347, 0.109449, 0.120185, 0.1414, 0.181542, 0.28169, 0.54643, 1.18065", \
            "0.139189, 0.145719, 0.159538, 0.187301, 0.238276, 0.330291, 0.565172, 1.18025", \
            "0.188917, 0.196957, 0.214264, 0.249389, 0.315922, 0.430021, 0.63976, 1.19595", \
            "0.262919, 0.272801, 0.293924, 0.337309, 0.421284, 0.570341, 0.812379, 1.30043" \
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
            "0.0488736, 0.0533864, 0.0632382, 0.0846505, 0.131687, 0.236352, 0.471634, 1.00223", \
            "0.0512311, 0.0557639, 0.0656642, 0.0871493, 0.13427, 0.238999, 0.474316, 1.00499", \
            "0.0550848, 0.0596363, 0.0695814, 0.091158, 0.138392, 0.243221, 0.478589, 1.00927", \
            "0.0612185, 0.0657609, 0.0757195, 0.0973659, 0.14473, 0.249692, 0.485151, 1.01588", \
            "0.0713734, 0.0761089, 0.086075, 0.107683, 0.155141, 0.260255, 0.495879, 1.02669", \
            "0.0851534, 0.0905403, 0.101946, 0.125365, 0.173201, 0.278443, 0.514182, 1.04511", \
            "0.103257, 0.109789, 0.123424, 0.150632, 0.203853, 0.310337, 0.546185, 1.07723", \
            "0.125664, 0.133941, 0.151112, 0.184737, 0.247557, 0.365253, 0.602374, 1.1333", \
            "0.153303, 0.163807, 0.185636, 0.2283, 0.306552, 0.445136, 0.700891, 1.23181", \
            "0.188792, 0.201939, 0.229362, 0.283285, 0.382341, 0.554077, 0.851179, 1.40474" \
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
            "0.03814, 0.0436582, 0.0560747, 0.0840335, 0.147165, 0.28977, 0.611691, 1.33837", \
            "0.0381279, 0.0436504, 0.0560643, 0.0840364, 0.147215, 0.289772, 0.611734, 1.33864", \
            "0.0380796, 0.043598, 0.0560553, 0.084026, 0.147204, 0.289773, 0.611709, 1.33801", \
            "0.0380896, 0.0435396, 0.0559746, 0.0839823, 0.147159, 0.289766, 0.611737, 1.33799", \
            "0.0410225, 0.046062, 0.0577168, 0.084617, 0.147195, 0.289774, 0.611444, 1.33836", \
            "0.0496733, 0.0546732, 0.0656778, 0.0901068, 0.149375, 0.289776, 0.611746, 1.33835", \
            "0.0650408, 0.0702714, 0.0817313, 0.106468, 0.160677, 0.293563, 0.611786, 1.33866", \
            "0.0914966, 0.0973432, 0.109791, 0.135891, 0.190943, 0.31258, 0.61568, 1.33833", \
            "0.137017, 0.142309, 0.155804, 0.185265, 0.243983, 0.365739, 0.64379, 1.34047", \
            "0.206253, 0.213076, 0.228046, 0.262932, 0.33057, 0.460533, 0.73056, 1.37678" \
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
            "0.0376585, 0.0446468, 0.0599976, 0.0936783, 0.168586, 0.336549, 0.715412, 1.57078", \
            "0.0388041, 0.0458078, 0.06126, 0.0951491, 0.170287, 0.338423, 0.717374, 1.57277", \
            "0.0415811, 0.0484771, 0.0638717, 0.097869, 0.173231, 0.341576, 0.720681, 1.57616", \
            "0.0477365, 0.0542992, 0.0693475, 0.103161, 0.178585, 0.347113, 0.726374, 1.58185", \
            "0.0565169, 0.0645517, 0.0804791, 0.113569, 0.188574, 0.357066, 0.736398, 1.59203", \
            "0.0663635, 0.0763139, 0.0962585, 0.133603, 0.207458, 0.375192, 0.754222, 1.6098", \
            "0.0780309, 0.0900221, 0.114424, 0.160771, 0.24288, 0.408609, 0.786301, 1.64115", \
            "0.0925332, 0.106888, 0.136019, 0.19237, 0.294562, 0.470491, 0.844652, 1.69731", \
            "0.110076, 0.127509, 0.162674, 0.230129, 0.354545, 0.571534, 0.951806, 1.7987", \
            "0.130181, 0.151675, 0.194841, 0.276561, 0.425594, 0.691767, 1.1428, 1.9831" \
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
            "0.0463187, 0.05593, 0.0775, 0.126179, 0.23591, 0.483204, 1.04256, 2.30612", \
            "0.0461956, 0.0558164, 0.0775251, 0.126168, 0.235867, 0.483382, 1.04224, 2.30451", \
            "0.0457678, 0.0555482, 0.0774389, 0.126172, 0.235863, 0.48331, 1.04237, 2.30611", \
            "0.0487481, 0.0572384, 0.0774317, 0.126098, 0.2359, 0.48338, 1.04235, 2.30584", \
            "0.0581682, 0.0655016, 0.0833538, 0.127342, 0.235898, 0.48328, 1.04286, 2.30518", \
            "0.0709542, 0.0810903, 0.0995414, 0.138664, 0.237956, 0.483531, 1.04209, 2.30442", \
            "0.0868185, 0.0985544, 0.1224, 0.166896, 0.256244, 0.485068, 1.04263, 2.30576", \
            "0.112079, 0.125276, 0.152851, 0.20675, 0.303408, 0.510574, 1.04279, 2.30554", \
            "0.152607, 0.167579, 0.198755, 0.261252, 0.378822, 0.587002, 1.07153, 2.30619", \
            "0.217289, 0.234813, 0.270726, 0.341871, 0.479588, 0.729184, 1.18795, 2.32663" \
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
            "0.0278665, 0.0321082, 0.0414841, 0.0622414, 0.108587, 0.212705, 0.447619, 0.978091", \
            "0.0299686, 0.0342553, 0.0437306, 0.0646177, 0.111095, 0.215299, 0.45026, 0.980713", \
            "0.0338361, 0.0381343, 0.0476703, 0.0686865, 0.115312, 0.219633, 0.454678, 0.985189", \
            "0.0409345, 0.0453748, 0.0547913, 0.0758457, 0.122592, 0.227052, 0.462187, 0.992747", \
            "0.0496885, 0.0555688, 0.0671595, 0.0887467, 0.135463, 0.23999, 0.475215, 1.00578", \
            "0.0600123, 0.0675348, 0.0824719, 0.10999, 0.158487, 0.262806, 0.497974, 1.02856", \
            "0.0723532, 0.0819399, 0.100929, 0.136161, 0.197089, 0.303399, 0.538076, 1.06846", \
            "0.0866152, 0.0989198, 0.123166, 0.167919, 0.245692, 0.37456, 0.60913, 1.13861", \
            "0.102533, 0.118218, 0.149151, 0.206395, 0.305191, 0.469724, 0.735706, 1.26254", \
            "0.119251, 0.139045, 0.178382, 0.25109, 0.377313, 0.586389, 0.926117, 1.4824" \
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
            "0.0243408, 0.029847, 0.0422421, 0.070148, 0.13329, 0.275642, 0.597184, 1.32319", \
            "0.0243079, 0.0298192, 0.0422351, 0.0701462, 0.133252, 0.275619, 0.597188, 1.32358", \
            "0.0242528, 0.0296682, 0.0421822, 0.0701513, 0.133283, 0.275573, 0.597294, 1.32359", \
            "0.0272315, 0.0318609, 0.0429727, 0.0700909, 0.133279, 0.275527, 0.597308, 1.32314", \
            "0.0347158, 0.0397953, 0.0493898, 0.0731038, 0.133206, 0.275571, 0.597234, 1.32353", \
            "0.0456251, 0.0514155, 0.0632582, 0.0858443, 0.138739, 0.275577, 0.597202, 1.32344", \
            "0.0634737, 0.0703572, 0.0841434, 0.110703, 0.160712, 0.282594, 0.597208, 1.32364", \
            "0.0915911, 0.1002, 0.117038, 0.148337, 0.206033, 0.316934, 0.603005, 1.32372", \
            "0.135528, 0.146558, 0.167944, 0.20666, 0.274897, 0.397796, 0.650996, 1.32556", \
            "0.204543, 0.218814, 0.24652, 0.296209, 0.380598, 0.525194, 0.785511, 1.38295" \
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
            "0.0520407, 0.0589146, 0.0740597, 0.107551, 0.182313, 0.350211, 0.729039, 1.58439", \
            "0.0538653, 0.0608042, 0.0761182, 0.109817, 0.184773, 0.352801, 0.731707, 1.58714", \
            "0.0568459, 0.0638214, 0.0792236, 0.113158, 0.188367, 0.356607, 0.735647, 1.59112", \
            "0.0615989, 0.0685444, 0.0839463, 0.118, 0.193509, 0.36204, 0.74126, 1.59678", \
            "0.0681249, 0.0759937, 0.0918456, 0.12581, 0.201472, 0.370325, 0.749832, 1.60553", \
            "0.0743969, 0.0835372, 0.102396, 0.139779, 0.215296, 0.384282, 0.764036, 1.62", \
            "0.0818982, 0.092674, 0.114743, 0.158063, 0.240757, 0.409217, 0.788872, 1.64488", \
            "0.0921056, 0.104871, 0.130839, 0.18131, 0.276666, 0.455038, 0.833489, 1.68885", \
            "0.104345, 0.119902, 0.151256, 0.21117, 0.322317, 0.527056, 0.91449, 1.76765", \
            "0.115245, 0.134552, 0.173436, 0.246847, 0.379557, 0.61819, 1.05414, 1.90908" \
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
            "0.046555, 0.056064, 0.0775329, 0.126181, 0.235866, 0.483327, 1.04222, 2.30477", \
            "0.0465703, 0.0560744, 0.077552, 0.126187, 0.235855, 0.483431, 1.04247, 2.306", \
            "0.0466498, 0.0561274, 0.0775446, 0.126092, 0.235921, 0.483173, 1.04289, 2.30562", \
            "0.0475909, 0.0566162, 0.0777144, 0.126103, 0.235885, 0.483528, 1.04203, 2.30541", \
            "0.0541704, 0.0621535, 0.0812851, 0.126957, 0.235885, 0.483512, 1.04278, 2.30499", \
            "0.0682026, 0.0762306, 0.0932353, 0.134878, 0.237762, 0.483289, 1.04238, 2.30615", \
            "0.0874785, 0.0961826, 0.115326, 0.156292, 0.250496, 0.485283, 1.04287, 2.30575", \
            "0.115562, 0.124937, 0.145948, 0.191181, 0.28528, 0.503502, 1.04333, 2.30611", \
            "0.157401, 0.167739, 0.190739, 0.240663, 0.345002, 0.557087, 1.06528, 2.30609", \
            "0.221366, 0.233092, 0.259204, 0.314715, 0.430238, 0.663855, 1.14505, 2.32409" \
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
            "0.0396015, 0.0440324, 0.0537558, 0.0750058, 0.121901, 0.226474, 0.461711, 0.992285", \
            "0.0415853, 0.0460365, 0.0557903, 0.0770783, 0.124004, 0.228602, 0.463855, 0.994458", \
            "0.0453666, 0.0498419, 0.0596398, 0.0809883, 0.127973, 0.232613, 0.467874, 0.998519", \
            "0.0524772, 0.0569378, 0.0667482, 0.0881384, 0.135183, 0.239875, 0.475167, 1.00578", \
            "0.0651889, 0.0700105, 0.0798572, 0.101098, 0.148104, 0.2528, 0.488109, 1.01878", \
            "0.0811554, 0.0873036, 0.0999259, 0.124259, 0.171258, 0.275717, 0.510924, 1.04149", \
            "0.100773, 0.1085, 0.124472, 0.155483, 0.211783, 0.316504, 0.551163, 1.08149", \
            "0.125244, 0.13495, 0.155017, 0.194139, 0.265693, 0.388783, 0.62245, 1.15173", \
            "0.156175, 0.16831, 0.193487, 0.242649, 0.332817, 0.489175, 0.749293, 1.27576", \
            "0.196002, 0.211145, 0.242546, 0.304126, 0.417435, 0.6144, 0.944357, 1.49607" \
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
            "0.0382872, 0.0437626, 0.0561276, 0.084039, 0.147214, 0.289782, 0.611668, 1.33837", \
            "0.0382582, 0.0437549, 0.056133, 0.0840253, 0.147177, 0.289761, 0.611681, 1.33859", \
            "0.0380207, 0.0436289, 0.0561056, 0.084023, 0.147175, 0.289743, 0.611565, 1.33846", \
            "0.0387468, 0.0439596, 0.0559694, 0.0840183, 0.147219, 0.289776, 0.611739, 1.33834", \
            "0.0450215, 0.0495502, 0.0601279, 0.085472, 0.147158, 0.289796, 0.61172, 1.3383", \
            "0.0574093, 0.0627317, 0.073737, 0.0959379, 0.151127, 0.289764, 0.611651, 1.33829", \
            "0.0763389, 0.0826593, 0.095587, 0.121, 0.170891, 0.295546, 0.611577, 1.33864", \
            "0.105943, 0.113669, 0.129308, 0.159425, 0.216002, 0.327591, 0.616493, 1.33849", \
            "0.151685, 0.1616, 0.181253, 0.218141, 0.285129, 0.407196, 0.662807, 1.33953", \
            "0.222821, 0.235803, 0.261392, 0.30838, 0.390426, 0.534372, 0.794392, 1.39572" \
          );
        }
      }
    }
  }
}
