/* Written by Crell from its own ngspice runs; header from the kit's Liberty. */
library ("crell_nand3_nABC__tt_025C_1v80") {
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
  lu_table_template ("crell_delay_template_10x9_200fF") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
    );
    index_2 ( \
      "0.0005, 0.001057, 0.002236, 0.004729, 0.01, 0.02115, 0.04472, 0.09457, 0.2" \
    );
  }
  cell ("crell_nand3_nABC") {
    area : 3.869;
    cell_leakage_power : 1.00915;
    leakage_power () {
      value : 7.26881e-06;
      when : "!A&!B&!C";
    }
    leakage_power () {
      value : 9.06304e-06;
      when : "!A&!B&C";
    }
    leakage_power () {
      value : 1.45711e-05;
      when : "!A&B&!C";
    }
    leakage_power () {
      value : 8.08437e-05;
      when : "!A&B&C";
    }
    leakage_power () {
      value : 1.48301e-05;
      when : "A&!B&!C";
    }
    leakage_power () {
      value : 6.35736e-05;
      when : "A&!B&C";
    }
    leakage_power () {
      value : 0.000103598;
      when : "A&B&!C";
    }
    leakage_power () {
      value : 8.07288;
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
      capacitance : 0.00215802;
      rise_capacitance : 0.00215694;
      fall_capacitance : 0.00215911;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : input;
      capacitance : 0.00211612;
      rise_capacitance : 0.00214078;
      fall_capacitance : 0.00209146;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("C") {
      direction : input;
      capacitance : 0.00260022;
      rise_capacitance : 0.00263935;
      fall_capacitance : 0.00256109;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "!(A&B&C)";
      max_capacitance : 0.151285;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("crell_delay_template_10x9_200fF") {
          index_1 ( \
            "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.001057, 0.002236, 0.004729, 0.01, 0.02115, 0.04472, 0.09457, 0.2" \
          );
          values ( \
            "0.0201715, 0.023076, 0.0290399, 0.0412833, 0.0666948, 0.119978, 0.232335, 0.469747, 0.971956", \
            "0.0226873, 0.0255754, 0.0315615, 0.0438694, 0.0693728, 0.122746, 0.235148, 0.472664, 0.974694", \
            "0.0273754, 0.0302049, 0.0361302, 0.0484433, 0.0740127, 0.127476, 0.239952, 0.477442, 0.979711", \
            "0.0339592, 0.0376837, 0.0444584, 0.0566543, 0.0821975, 0.135729, 0.248286, 0.485865, 0.988098", \
            "0.0411598, 0.0462213, 0.0554023, 0.0708963, 0.0967894, 0.150241, 0.262842, 0.50047, 1.0026", \
            "0.0484661, 0.0552323, 0.0676487, 0.088722, 0.121862, 0.17596, 0.288399, 0.526019, 1.02821", \
            "0.0550611, 0.0638574, 0.0801911, 0.108461, 0.153455, 0.220947, 0.333503, 0.570759, 1.07296", \
            "0.0596976, 0.0707995, 0.0916875, 0.128483, 0.188847, 0.280309, 0.413291, 0.649709, 1.15118", \
            "0.0595504, 0.0735385, 0.0998051, 0.146629, 0.224933, 0.347624, 0.528096, 0.788881, 1.28885", \
            "0.048999, 0.0664527, 0.0995119, 0.158437, 0.257971, 0.418059, 0.660525, 1.00995, 1.53125" \
          );
        }
        rise_transition ("crell_delay_template_10x9_200fF") {
          index_1 ( \
            "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.001057, 0.002236, 0.004729, 0.01, 0.02115, 0.04472, 0.09457, 0.2" \
          );
          values ( \
            "0.018801, 0.0227738, 0.0311964, 0.0490071, 0.0867146, 0.166454, 0.334976, 0.691056, 1.44504", \
            "0.0188029, 0.0227764, 0.0311791, 0.0490177, 0.0867007, 0.166388, 0.334926, 0.691289, 1.4446", \
            "0.020541, 0.023877, 0.0314699, 0.0490226, 0.086693, 0.166401, 0.334972, 0.691233, 1.44474", \
            "0.0266491, 0.0291766, 0.0353824, 0.050514, 0.0867099, 0.166412, 0.334857, 0.691275, 1.44504", \
            "0.0367793, 0.0401689, 0.046455, 0.0585145, 0.089862, 0.166436, 0.334889, 0.691379, 1.44539", \
            "0.0506092, 0.0552, 0.0636092, 0.0780099, 0.104117, 0.171216, 0.334963, 0.691349, 1.44518", \
            "0.0696029, 0.0759063, 0.0874855, 0.106951, 0.137829, 0.194152, 0.340428, 0.691473, 1.44481", \
            "0.0966155, 0.104707, 0.120167, 0.146871, 0.188787, 0.252029, 0.375481, 0.695652, 1.44517", \
            "0.137308, 0.14733, 0.166728, 0.201636, 0.25898, 0.344641, 0.47033, 0.744875, 1.44654", \
            "0.201174, 0.213348, 0.237071, 0.280391, 0.355293, 0.472345, 0.64114, 0.895958, 1.50793" \
          );
        }
        cell_fall ("crell_delay_template_10x9_200fF") {
          index_1 ( \
            "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.001057, 0.002236, 0.004729, 0.01, 0.02115, 0.04472, 0.09457, 0.2" \
          );
          values ( \
            "0.02969, 0.0338539, 0.0425103, 0.0604795, 0.0979924, 0.176907, 0.343405, 0.695378, 1.43968", \
            "0.0316515, 0.0358628, 0.0446117, 0.0627169, 0.100378, 0.179394, 0.345952, 0.697948, 1.44228", \
            "0.0355705, 0.0397854, 0.0485829, 0.0668093, 0.104636, 0.183806, 0.350477, 0.702537, 1.44688", \
            "0.043323, 0.0473959, 0.0560678, 0.0743022, 0.11226, 0.191608, 0.358411, 0.710558, 1.45496", \
            "0.0542313, 0.0596197, 0.069731, 0.0880455, 0.125934, 0.205381, 0.37235, 0.724616, 1.46903", \
            "0.0678562, 0.0748747, 0.087998, 0.111242, 0.150582, 0.229819, 0.39682, 0.749173, 1.49365", \
            "0.0853338, 0.0942152, 0.111119, 0.14105, 0.191244, 0.273399, 0.439989, 0.792247, 1.53675", \
            "0.108469, 0.119708, 0.140963, 0.179085, 0.243609, 0.346881, 0.516439, 0.867964, 1.61218", \
            "0.139857, 0.154061, 0.180932, 0.228849, 0.31067, 0.443348, 0.649745, 1.00163, 1.7446", \
            "0.183477, 0.201264, 0.235075, 0.295534, 0.398403, 0.566344, 0.832246, 1.23855, 1.97771" \
          );
        }
        fall_transition ("crell_delay_template_10x9_200fF") {
          index_1 ( \
            "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.001057, 0.002236, 0.004729, 0.01, 0.02115, 0.04472, 0.09457, 0.2" \
          );
          values ( \
            "0.0265599, 0.0318545, 0.0430479, 0.0666203, 0.116366, 0.221623, 0.443962, 0.914202, 1.90894", \
            "0.0264877, 0.0318167, 0.043028, 0.066625, 0.116394, 0.221552, 0.443883, 0.914115, 1.90882", \
            "0.0262726, 0.031611, 0.0429521, 0.0666142, 0.116356, 0.221551, 0.443978, 0.914206, 1.90896", \
            "0.0286401, 0.0332431, 0.0434662, 0.0664362, 0.1164, 0.221588, 0.443981, 0.91424, 1.90868", \
            "0.0359711, 0.0405009, 0.0491638, 0.0692322, 0.11642, 0.221555, 0.443978, 0.914245, 1.90866", \
            "0.0464502, 0.0519365, 0.0624588, 0.0813417, 0.122311, 0.221715, 0.443963, 0.914231, 1.9082", \
            "0.0625471, 0.0691506, 0.0817727, 0.104608, 0.144371, 0.231426, 0.443973, 0.914249, 1.90873", \
            "0.0873237, 0.0953263, 0.110596, 0.138162, 0.186088, 0.268225, 0.456662, 0.914252, 1.90868", \
            "0.12576, 0.13579, 0.154494, 0.188087, 0.246124, 0.343782, 0.514098, 0.926949, 1.9089", \
            "0.186473, 0.198877, 0.222298, 0.263763, 0.334599, 0.453536, 0.649255, 1.01213, 1.91704" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("crell_delay_template_10x9_200fF") {
          index_1 ( \
            "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.001057, 0.002236, 0.004729, 0.01, 0.02115, 0.04472, 0.09457, 0.2" \
          );
          values ( \
            "0.0270845, 0.0299524, 0.0358853, 0.0481385, 0.0736052, 0.126996, 0.239449, 0.476948, 0.979071", \
            "0.0295466, 0.0324372, 0.0384089, 0.0507154, 0.0762371, 0.129668, 0.242137, 0.479654, 0.981788", \
            "0.0340739, 0.0369684, 0.0429588, 0.0553074, 0.0808894, 0.134378, 0.246878, 0.48442, 0.986567", \
            "0.0423174, 0.0452988, 0.0512103, 0.0635308, 0.089126, 0.142657, 0.255211, 0.49278, 0.994842", \
            "0.0529987, 0.0570381, 0.0646871, 0.0782853, 0.103776, 0.157255, 0.269806, 0.507375, 1.00948", \
            "0.0650599, 0.0704884, 0.080811, 0.0991723, 0.129582, 0.183075, 0.295462, 0.532977, 1.03503", \
            "0.07759, 0.0847552, 0.0985212, 0.123255, 0.164407, 0.228512, 0.340687, 0.577874, 1.07979", \
            "0.0894576, 0.0986449, 0.116455, 0.149022, 0.204291, 0.291089, 0.420474, 0.656835, 1.15814", \
            "0.0988704, 0.11042, 0.132892, 0.174444, 0.246651, 0.363162, 0.538153, 0.796062, 1.29591", \
            "0.101847, 0.116332, 0.144482, 0.196655, 0.288237, 0.440252, 0.67568, 1.01914, 1.53849" \
          );
        }
        rise_transition ("crell_delay_template_10x9_200fF") {
          index_1 ( \
            "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.001057, 0.002236, 0.004729, 0.01, 0.02115, 0.04472, 0.09457, 0.2" \
          );
          values ( \
            "0.0249106, 0.0288618, 0.0372512, 0.0550421, 0.0927303, 0.17245, 0.341071, 0.697559, 1.45105", \
            "0.0248971, 0.0288563, 0.037246, 0.0550307, 0.0927212, 0.172456, 0.340991, 0.697467, 1.45103", \
            "0.0252214, 0.0289819, 0.0372254, 0.0550471, 0.092713, 0.172525, 0.341137, 0.697481, 1.45132", \
            "0.0290764, 0.0322805, 0.0394254, 0.055698, 0.0927377, 0.172448, 0.341062, 0.697393, 1.45138", \
            "0.0391294, 0.042374, 0.0482877, 0.0619825, 0.0948992, 0.172465, 0.34097, 0.697615, 1.4513", \
            "0.0535461, 0.0577875, 0.0657647, 0.0798888, 0.10742, 0.176249, 0.341173, 0.697454, 1.45138", \
            "0.0734828, 0.0793944, 0.0903042, 0.109063, 0.139609, 0.19768, 0.345922, 0.697534, 1.45082", \
            "0.100316, 0.108477, 0.123502, 0.149503, 0.190726, 0.253418, 0.379301, 0.701319, 1.45133", \
            "0.137969, 0.148657, 0.16873, 0.204048, 0.261063, 0.346265, 0.472618, 0.748927, 1.45225", \
            "0.193807, 0.207466, 0.232997, 0.27906, 0.355708, 0.473387, 0.6423, 0.897161, 1.51133" \
          );
        }
        cell_fall ("crell_delay_template_10x9_200fF") {
          index_1 ( \
            "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.001057, 0.002236, 0.004729, 0.01, 0.02115, 0.04472, 0.09457, 0.2" \
          );
          values ( \
            "0.0389231, 0.0430421, 0.0516264, 0.0695146, 0.106958, 0.185826, 0.352311, 0.704261, 1.44856", \
            "0.0412626, 0.0454325, 0.0541081, 0.0721172, 0.109674, 0.188632, 0.355161, 0.707134, 1.45149", \
            "0.0453357, 0.0495386, 0.0582913, 0.0764233, 0.114147, 0.193234, 0.359843, 0.711873, 1.4562", \
            "0.0522536, 0.0564739, 0.0652532, 0.0834798, 0.121367, 0.200628, 0.367362, 0.719475, 1.46385", \
            "0.0628809, 0.0676933, 0.077257, 0.0957052, 0.133725, 0.213197, 0.380126, 0.73233, 1.47677", \
            "0.077306, 0.0832341, 0.0946479, 0.115936, 0.155373, 0.23509, 0.402296, 0.754712, 1.49927", \
            "0.0954372, 0.10323, 0.118011, 0.144511, 0.190626, 0.273347, 0.440949, 0.793679, 1.5384", \
            "0.117983, 0.128283, 0.147718, 0.182246, 0.240275, 0.336586, 0.508354, 0.861671, 1.60671", \
            "0.147187, 0.160687, 0.186082, 0.23102, 0.306098, 0.42661, 0.622721, 0.980105, 1.7259", \
            "0.188128, 0.205347, 0.237878, 0.295643, 0.392325, 0.547145, 0.789329, 1.18497, 1.93344" \
          );
        }
        fall_transition ("crell_delay_template_10x9_200fF") {
          index_1 ( \
            "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.001057, 0.002236, 0.004729, 0.01, 0.02115, 0.04472, 0.09457, 0.2" \
          );
          values ( \
            "0.026632, 0.0319067, 0.0430641, 0.0666304, 0.116376, 0.221616, 0.443984, 0.914287, 1.90891", \
            "0.0266379, 0.0319107, 0.043064, 0.0666307, 0.116376, 0.221581, 0.443978, 0.914198, 1.90889", \
            "0.0267067, 0.0319392, 0.0430757, 0.0666295, 0.116395, 0.221612, 0.44398, 0.914275, 1.90888", \
            "0.0279085, 0.0328228, 0.0434381, 0.0666605, 0.116404, 0.221619, 0.443979, 0.914227, 1.90882", \
            "0.0328855, 0.0371976, 0.04676, 0.0683641, 0.116473, 0.221618, 0.444001, 0.914171, 1.90883", \
            "0.0419117, 0.0466313, 0.0563111, 0.0758231, 0.120214, 0.221762, 0.443982, 0.914246, 1.90894", \
            "0.0568852, 0.0621567, 0.0727147, 0.0933454, 0.13429, 0.227897, 0.44404, 0.914229, 1.90895", \
            "0.0807404, 0.0867585, 0.0987725, 0.121892, 0.165592, 0.251832, 0.45228, 0.914305, 1.90875", \
            "0.118178, 0.125306, 0.139463, 0.166255, 0.215606, 0.307097, 0.489644, 0.923109, 1.90883", \
            "0.175003, 0.183886, 0.201337, 0.23407, 0.292601, 0.396266, 0.585872, 0.977934, 1.91565" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("crell_delay_template_10x9_200fF") {
          index_1 ( \
            "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.001057, 0.002236, 0.004729, 0.01, 0.02115, 0.04472, 0.09457, 0.2" \
          );
          values ( \
            "0.0323579, 0.0355154, 0.0419278, 0.0548503, 0.0810689, 0.135141, 0.248129, 0.486036, 0.988385", \
            "0.0347258, 0.0379008, 0.0443394, 0.0572967, 0.0835475, 0.137644, 0.250644, 0.488558, 0.9909", \
            "0.0391793, 0.0423554, 0.048813, 0.0618089, 0.0881068, 0.142242, 0.255267, 0.493195, 0.995551", \
            "0.047669, 0.0506979, 0.0570308, 0.0699845, 0.0963013, 0.15047, 0.263521, 0.501464, 1.00383", \
            "0.0612943, 0.0649423, 0.0719517, 0.0848018, 0.110949, 0.165067, 0.278094, 0.51604, 1.01841", \
            "0.0776985, 0.082488, 0.0917329, 0.108526, 0.137124, 0.190948, 0.303797, 0.541638, 1.04396", \
            "0.096554, 0.102806, 0.114977, 0.137283, 0.175495, 0.236789, 0.34916, 0.586596, 1.08868", \
            "0.117521, 0.125506, 0.141165, 0.170335, 0.221127, 0.303335, 0.429304, 0.665844, 1.16723", \
            "0.140796, 0.150729, 0.170305, 0.207243, 0.273088, 0.382397, 0.551136, 0.805656, 1.30534", \
            "0.16658, 0.178768, 0.202896, 0.248599, 0.331189, 0.472396, 0.697196, 1.03268, 1.54885" \
          );
        }
        rise_transition ("crell_delay_template_10x9_200fF") {
          index_1 ( \
            "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.001057, 0.002236, 0.004729, 0.01, 0.02115, 0.04472, 0.09457, 0.2" \
          );
          values ( \
            "0.0325681, 0.0364928, 0.0448023, 0.0624228, 0.0998369, 0.179297, 0.347709, 0.704325, 1.45792", \
            "0.032407, 0.0363891, 0.0447457, 0.0623824, 0.0998155, 0.17935, 0.347865, 0.704257, 1.45753", \
            "0.0319055, 0.0359408, 0.0445176, 0.0623236, 0.0998321, 0.17935, 0.347821, 0.704262, 1.45781", \
            "0.0338998, 0.0374952, 0.0452656, 0.0622825, 0.0997961, 0.179346, 0.347886, 0.704319, 1.45821", \
            "0.0423484, 0.0452682, 0.0518579, 0.0667247, 0.100957, 0.179312, 0.347799, 0.704248, 1.45823", \
            "0.0569465, 0.0609092, 0.0685542, 0.0820731, 0.111387, 0.182163, 0.347807, 0.704336, 1.45823", \
            "0.0770611, 0.08257, 0.0928668, 0.110945, 0.140969, 0.201495, 0.35166, 0.704066, 1.45836", \
            "0.103622, 0.111207, 0.125453, 0.150447, 0.191266, 0.254039, 0.383029, 0.707516, 1.45775", \
            "0.138844, 0.148968, 0.168105, 0.202315, 0.258779, 0.344392, 0.47236, 0.753074, 1.45896", \
            "0.188407, 0.201247, 0.226062, 0.270998, 0.347031, 0.465889, 0.637105, 0.897612, 1.51772" \
          );
        }
        cell_fall ("crell_delay_template_10x9_200fF") {
          index_1 ( \
            "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.001057, 0.002236, 0.004729, 0.01, 0.02115, 0.04472, 0.09457, 0.2" \
          );
          values ( \
            "0.0434001, 0.0475209, 0.0561058, 0.0739906, 0.111441, 0.190306, 0.356789, 0.708743, 1.45303", \
            "0.0456765, 0.0498499, 0.0585218, 0.0765259, 0.114092, 0.193046, 0.359575, 0.711544, 1.45586", \
            "0.0491657, 0.0533726, 0.0621242, 0.0802627, 0.117983, 0.197068, 0.363676, 0.715713, 1.46005", \
            "0.0546092, 0.0588197, 0.0675965, 0.0858252, 0.123714, 0.202976, 0.369711, 0.721808, 1.4662", \
            "0.0624295, 0.066889, 0.0760404, 0.0944136, 0.132404, 0.211865, 0.378793, 0.731013, 1.47545", \
            "0.072928, 0.0777587, 0.0875637, 0.107208, 0.146227, 0.225811, 0.392954, 0.745323, 1.48989", \
            "0.0867241, 0.0923845, 0.103539, 0.125146, 0.16706, 0.249066, 0.416375, 0.768986, 1.5137", \
            "0.102878, 0.110325, 0.124531, 0.15044, 0.197367, 0.285659, 0.456851, 0.809698, 1.55457", \
            "0.119132, 0.129428, 0.148792, 0.183015, 0.240634, 0.339698, 0.523222, 0.880694, 1.62576", \
            "0.134306, 0.148387, 0.174743, 0.220892, 0.296767, 0.41774, 0.621846, 1.00128, 1.75018" \
          );
        }
        fall_transition ("crell_delay_template_10x9_200fF") {
          index_1 ( \
            "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.001057, 0.002236, 0.004729, 0.01, 0.02115, 0.04472, 0.09457, 0.2" \
          );
          values ( \
            "0.0266327, 0.0318994, 0.0430629, 0.0666183, 0.1164, 0.22162, 0.443977, 0.914201, 1.90883", \
            "0.0266399, 0.0319091, 0.0430625, 0.0666231, 0.116371, 0.221625, 0.443975, 0.914204, 1.90883", \
            "0.0266803, 0.0319231, 0.0430695, 0.0666288, 0.116379, 0.221624, 0.443973, 0.914231, 1.90882", \
            "0.0273387, 0.0324147, 0.0432703, 0.0666536, 0.116366, 0.221576, 0.443978, 0.914044, 1.90883", \
            "0.0298821, 0.0347837, 0.0451488, 0.0677374, 0.116532, 0.221619, 0.443974, 0.914307, 1.90882", \
            "0.0342604, 0.0392365, 0.0497736, 0.0718748, 0.119038, 0.22203, 0.444002, 0.914251, 1.90883", \
            "0.0436696, 0.0484716, 0.0586637, 0.0804518, 0.12689, 0.226364, 0.444473, 0.914209, 1.90876", \
            "0.0626225, 0.0673769, 0.0772699, 0.0981306, 0.143099, 0.240127, 0.45114, 0.914449, 1.90891", \
            "0.0961374, 0.101171, 0.111591, 0.132614, 0.175859, 0.269502, 0.473355, 0.923491, 1.90901", \
            "0.151212, 0.156755, 0.168316, 0.191609, 0.236678, 0.327616, 0.525087, 0.957554, 1.91904" \
          );
        }
      }
    }
  }
}
