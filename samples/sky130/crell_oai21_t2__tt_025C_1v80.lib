/* Written by Crell from its own ngspice runs; header from the kit's Liberty. */
library ("crell_oai21_t2__tt_025C_1v80") {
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
  cell ("crell_oai21_t2") {
    area : 3.6135;
    cell_leakage_power : 0.279823;
    leakage_power () {
      value : 3.2499e-05;
      when : "!A&!B&!C";
    }
    leakage_power () {
      value : 0.000205111;
      when : "!A&!B&C";
    }
    leakage_power () {
      value : 0.000205072;
      when : "!A&B&!C";
    }
    leakage_power () {
      value : 0.000205059;
      when : "!A&B&C";
    }
    leakage_power () {
      value : 0.000309591;
      when : "A&!B&!C";
    }
    leakage_power () {
      value : 0.717261;
      when : "A&!B&C";
    }
    leakage_power () {
      value : 1.0088;
      when : "A&B&!C";
    }
    leakage_power () {
      value : 0.511567;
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
      capacitance : 0.00214209;
      rise_capacitance : 0.00214176;
      fall_capacitance : 0.00214243;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : input;
      capacitance : 0.00209861;
      rise_capacitance : 0.00211384;
      fall_capacitance : 0.00208338;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("C") {
      direction : input;
      capacitance : 0.00207538;
      rise_capacitance : 0.00209087;
      fall_capacitance : 0.0020599;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "!(A&(B|C))";
      max_capacitance : 0.15;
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
            "0.0201471, 0.024025, 0.032431, 0.0506763, 0.0910459, 0.181473, 0.385374, 0.845665", \
            "0.0227623, 0.0265937, 0.0350076, 0.0533648, 0.093872, 0.184398, 0.388355, 0.848673", \
            "0.0277751, 0.0314686, 0.0397595, 0.0581236, 0.0987593, 0.189412, 0.39345, 0.853811", \
            "0.0352618, 0.0399314, 0.0485694, 0.0667377, 0.107385, 0.198161, 0.402303, 0.862715", \
            "0.0443842, 0.0506447, 0.0623408, 0.0823774, 0.12277, 0.213554, 0.417794, 0.878308", \
            "0.0554484, 0.0638095, 0.0795429, 0.106538, 0.150285, 0.240726, 0.444924, 0.905456", \
            "0.0689469, 0.0797848, 0.100586, 0.136887, 0.195082, 0.288912, 0.49262, 0.953025", \
            "0.0860727, 0.0996796, 0.126283, 0.174092, 0.252452, 0.372217, 0.576794, 1.03646", \
            "0.10849, 0.125339, 0.158587, 0.2196, 0.323136, 0.484702, 0.725686, 1.18323", \
            "0.138546, 0.159197, 0.200366, 0.276727, 0.409477, 0.624459, 0.949574, 1.44223" \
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
            "0.0262075, 0.0320209, 0.0448022, 0.0725027, 0.132907, 0.267159, 0.569669, 1.25255", \
            "0.0262402, 0.0320574, 0.0448407, 0.0725371, 0.132931, 0.267171, 0.569675, 1.25255", \
            "0.0279638, 0.0329695, 0.0449056, 0.0725916, 0.132972, 0.267193, 0.569685, 1.25255", \
            "0.0339395, 0.0378879, 0.0479618, 0.0730547, 0.133035, 0.26723, 0.569703, 1.25256", \
            "0.0478488, 0.0503791, 0.0576383, 0.0786606, 0.133553, 0.267285, 0.569731, 1.25257", \
            "0.0666445, 0.0704406, 0.0786251, 0.0953599, 0.141944, 0.267411, 0.569776, 1.2526", \
            "0.0928767, 0.0978591, 0.108516, 0.129206, 0.168792, 0.277612, 0.569844, 1.25263", \
            "0.129324, 0.135704, 0.14979, 0.177484, 0.225781, 0.318149, 0.578364, 1.25268", \
            "0.181836, 0.189386, 0.207014, 0.24381, 0.30936, 0.414646, 0.634576, 1.25576", \
            "0.260967, 0.269298, 0.289853, 0.335949, 0.424084, 0.567018, 0.788571, 1.32378" \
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
            "0.0291061, 0.0330982, 0.0416625, 0.0599809, 0.0998545, 0.188263, 0.386773, 0.834269", \
            "0.0314199, 0.0354261, 0.0440263, 0.0624094, 0.102356, 0.190818, 0.389358, 0.836868", \
            "0.0356947, 0.0396876, 0.0483005, 0.0667418, 0.106776, 0.195315, 0.393901, 0.841436", \
            "0.0439107, 0.0476144, 0.0560325, 0.0744637, 0.114577, 0.203209, 0.401862, 0.849433", \
            "0.0556189, 0.0604266, 0.0699867, 0.0883148, 0.12838, 0.217083, 0.415811, 0.863431", \
            "0.0694719, 0.0757003, 0.0881818, 0.111432, 0.152864, 0.241469, 0.44022, 0.887877", \
            "0.085074, 0.0931641, 0.109461, 0.139972, 0.193116, 0.284491, 0.483015, 0.930611", \
            "0.101845, 0.112218, 0.133252, 0.17306, 0.242927, 0.357737, 0.558323, 1.00547", \
            "0.118349, 0.131561, 0.158446, 0.209711, 0.30085, 0.45184, 0.690946, 1.13692", \
            "0.131201, 0.147995, 0.182256, 0.247813, 0.365194, 0.562461, 0.876711, 1.36851" \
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
            "0.0251804, 0.0297405, 0.0399642, 0.0629273, 0.114806, 0.232005, 0.496883, 1.09502", \
            "0.0250644, 0.0296781, 0.0399482, 0.0629274, 0.114807, 0.232006, 0.496883, 1.09502", \
            "0.024584, 0.0292238, 0.0398103, 0.0629151, 0.114809, 0.232008, 0.496884, 1.09502", \
            "0.0265444, 0.0306196, 0.0401751, 0.0626967, 0.114815, 0.232012, 0.496886, 1.09502", \
            "0.0333651, 0.0375522, 0.0456292, 0.0654178, 0.114762, 0.232012, 0.496886, 1.09502", \
            "0.04369, 0.0487699, 0.0588413, 0.0776435, 0.120622, 0.231978, 0.496885, 1.09502", \
            "0.0591126, 0.0656272, 0.0783167, 0.101587, 0.143071, 0.240672, 0.496886, 1.09502", \
            "0.0818207, 0.0902282, 0.10658, 0.136271, 0.187332, 0.277413, 0.505705, 1.09502", \
            "0.116268, 0.127103, 0.148088, 0.186113, 0.251195, 0.358788, 0.559865, 1.09966", \
            "0.169925, 0.18404, 0.211141, 0.259659, 0.342516, 0.478963, 0.701908, 1.16988" \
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
            "0.0581746, 0.0659552, 0.083135, 0.121054, 0.205497, 0.394765, 0.821347, 1.78407", \
            "0.0596865, 0.0675358, 0.0848318, 0.122906, 0.207489, 0.396848, 0.823479, 1.78623", \
            "0.0630255, 0.0709039, 0.0882873, 0.12652, 0.211293, 0.400802, 0.827522, 1.79031", \
            "0.0699363, 0.077761, 0.0951, 0.133375, 0.218304, 0.407993, 0.83484, 1.79769", \
            "0.0834301, 0.0910785, 0.108193, 0.146233, 0.231086, 0.420871, 0.847849, 1.81081", \
            "0.105597, 0.114519, 0.132676, 0.170038, 0.254312, 0.443831, 0.870793, 1.83378", \
            "0.133282, 0.144757, 0.168086, 0.21242, 0.296528, 0.484934, 0.911344, 1.87416", \
            "0.167815, 0.182365, 0.212213, 0.269378, 0.371036, 0.558867, 0.983382, 1.94523", \
            "0.212635, 0.230559, 0.267733, 0.340267, 0.471341, 0.691474, 1.11204, 2.07087", \
            "0.274457, 0.29611, 0.341227, 0.430496, 0.596233, 0.880334, 1.34283, 2.29423" \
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
            "0.0586231, 0.069073, 0.0926422, 0.145716, 0.265406, 0.535073, 1.14375, 2.51776", \
            "0.0586124, 0.0690669, 0.0926412, 0.145717, 0.265406, 0.535073, 1.14375, 2.51776", \
            "0.0585734, 0.0690461, 0.0926389, 0.14572, 0.265408, 0.535074, 1.14375, 2.51776", \
            "0.0582631, 0.0687967, 0.0925897, 0.145722, 0.265411, 0.535076, 1.14375, 2.51776", \
            "0.0622314, 0.0715806, 0.0934712, 0.145597, 0.26541, 0.535075, 1.14375, 2.51776", \
            "0.0761904, 0.0843034, 0.103462, 0.150021, 0.265312, 0.535075, 1.14375, 2.51776", \
            "0.0957087, 0.106935, 0.12934, 0.171146, 0.273921, 0.535071, 1.14375, 2.51776", \
            "0.123117, 0.137344, 0.165393, 0.217017, 0.311249, 0.545781, 1.14375, 2.51776", \
            "0.160258, 0.178376, 0.214368, 0.280512, 0.393848, 0.604529, 1.15164, 2.51776", \
            "0.21229, 0.234844, 0.280061, 0.364706, 0.511002, 0.749652, 1.23345, 2.51874" \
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
            "0.0290482, 0.0326238, 0.0404944, 0.0579187, 0.0969163, 0.184636, 0.382668, 0.829855", \
            "0.0316746, 0.0353202, 0.0432953, 0.0608275, 0.099912, 0.187684, 0.385743, 0.832942", \
            "0.0359039, 0.0396103, 0.0477003, 0.0653746, 0.10458, 0.192432, 0.390534, 0.837753", \
            "0.0423991, 0.0463606, 0.0546101, 0.0724455, 0.111816, 0.199788, 0.397957, 0.845211", \
            "0.0507808, 0.0555557, 0.0651851, 0.0841125, 0.123737, 0.211908, 0.410199, 0.857515", \
            "0.0607046, 0.0669262, 0.0791186, 0.101747, 0.14411, 0.232661, 0.431193, 0.878637", \
            "0.0708548, 0.0792379, 0.0955288, 0.124865, 0.175597, 0.268482, 0.467547, 0.915276", \
            "0.0790245, 0.0904696, 0.112549, 0.151889, 0.217557, 0.326674, 0.53055, 0.978975", \
            "0.0809296, 0.0967285, 0.126917, 0.180089, 0.267735, 0.406697, 0.63761, 1.08956", \
            "0.0697952, 0.0913851, 0.132484, 0.204424, 0.321983, 0.505981, 0.792392, 1.28081" \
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
            "0.0161109, 0.020612, 0.0308015, 0.0537983, 0.105738, 0.222914, 0.487642, 1.08554", \
            "0.0161233, 0.0206203, 0.0308055, 0.0538005, 0.105739, 0.222914, 0.487642, 1.08554", \
            "0.0162408, 0.0206874, 0.0308312, 0.0538078, 0.105744, 0.222917, 0.487643, 1.08554", \
            "0.0177682, 0.0218102, 0.0313644, 0.0538603, 0.105754, 0.222921, 0.487645, 1.08554", \
            "0.022345, 0.0263283, 0.0350557, 0.0557564, 0.105914, 0.222921, 0.487645, 1.08554", \
            "0.0304737, 0.0348305, 0.0440849, 0.0637948, 0.109694, 0.223067, 0.487644, 1.08554", \
            "0.0436463, 0.0488735, 0.0595397, 0.0806747, 0.124326, 0.228729, 0.487646, 1.08554", \
            "0.0646873, 0.0710452, 0.0839218, 0.108576, 0.15541, 0.25205, 0.493985, 1.08554", \
            "0.0991556, 0.106725, 0.122228, 0.151863, 0.20613, 0.308, 0.527565, 1.09001", \
            "0.155787, 0.164433, 0.182825, 0.218792, 0.284098, 0.400538, 0.622527, 1.13318" \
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
            "0.0705976, 0.0783435, 0.0954919, 0.133424, 0.217964, 0.407413, 0.834229, 1.7972", \
            "0.0731633, 0.0809479, 0.0981615, 0.136179, 0.220792, 0.410289, 0.837131, 1.80012", \
            "0.0776441, 0.0854591, 0.102735, 0.140855, 0.225588, 0.415181, 0.842089, 1.80512", \
            "0.0851348, 0.0929431, 0.110235, 0.148425, 0.233284, 0.423008, 0.850014, 1.8131", \
            "0.0976774, 0.105464, 0.122728, 0.160915, 0.245851, 0.435709, 0.862835, 1.82602", \
            "0.117087, 0.125776, 0.144024, 0.182219, 0.267187, 0.457168, 0.884443, 1.84772", \
            "0.14278, 0.153141, 0.174709, 0.217952, 0.304197, 0.494312, 0.921769, 1.88521", \
            "0.176557, 0.189537, 0.216175, 0.268177, 0.366656, 0.55919, 0.986855, 1.95049", \
            "0.221778, 0.238121, 0.271702, 0.33655, 0.455485, 0.671364, 1.10074, 2.06453", \
            "0.285592, 0.305813, 0.347577, 0.428832, 0.576924, 0.836107, 1.2999, 2.26412" \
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
            "0.0586496, 0.0690886, 0.092647, 0.145717, 0.265406, 0.535073, 1.14375, 2.51776", \
            "0.058653, 0.0690913, 0.0926489, 0.145717, 0.265406, 0.535073, 1.14375, 2.51776", \
            "0.0586662, 0.0691014, 0.0926536, 0.14572, 0.265408, 0.535074, 1.14375, 2.51776", \
            "0.0587256, 0.0691406, 0.0926723, 0.145726, 0.265411, 0.535076, 1.14375, 2.51776", \
            "0.0604994, 0.070376, 0.0930212, 0.145745, 0.265411, 0.535075, 1.14375, 2.51776", \
            "0.0687101, 0.0776683, 0.0987382, 0.148315, 0.265433, 0.535075, 1.14375, 2.51776", \
            "0.0858051, 0.0952199, 0.115782, 0.160806, 0.270792, 0.535078, 1.14375, 2.51776", \
            "0.113008, 0.123528, 0.145923, 0.192693, 0.293483, 0.542263, 1.14375, 2.51776", \
            "0.151104, 0.163883, 0.190567, 0.243949, 0.349759, 0.578135, 1.14981, 2.51776", \
            "0.201806, 0.217703, 0.250801, 0.31602, 0.438921, 0.673758, 1.20002, 2.51948" \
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
            "0.0370091, 0.0408928, 0.0492962, 0.0674363, 0.107168, 0.195491, 0.393956, 0.841432", \
            "0.0396534, 0.0435457, 0.0519632, 0.0701186, 0.109863, 0.198193, 0.396662, 0.844138", \
            "0.0440216, 0.0479299, 0.0563737, 0.0745639, 0.114337, 0.202686, 0.401165, 0.848646", \
            "0.051125, 0.0550051, 0.0634476, 0.0816897, 0.121522, 0.209912, 0.408413, 0.855904", \
            "0.061943, 0.0662379, 0.075197, 0.0936032, 0.133544, 0.222028, 0.420583, 0.868103", \
            "0.0763113, 0.0814965, 0.0920947, 0.112983, 0.154187, 0.242902, 0.441601, 0.889194", \
            "0.0933037, 0.100068, 0.11371, 0.139651, 0.187463, 0.278985, 0.478072, 0.925867", \
            "0.110964, 0.119983, 0.138197, 0.172486, 0.232976, 0.338563, 0.541305, 0.989667", \
            "0.126119, 0.13826, 0.16275, 0.208725, 0.288956, 0.421733, 0.649182, 1.10045", \
            "0.133754, 0.149998, 0.182784, 0.244309, 0.351379, 0.526451, 0.806573, 1.29203" \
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
            "0.0251366, 0.0297089, 0.0399514, 0.062927, 0.114806, 0.232005, 0.496883, 1.09502", \
            "0.0251248, 0.0297016, 0.0399483, 0.0629278, 0.114807, 0.232006, 0.496883, 1.09502", \
            "0.0250674, 0.0296626, 0.0399334, 0.0629324, 0.114811, 0.232008, 0.496884, 1.09502", \
            "0.0255922, 0.029995, 0.0400361, 0.0629158, 0.114817, 0.232012, 0.496886, 1.09502", \
            "0.0291498, 0.0331635, 0.0423632, 0.0640479, 0.11485, 0.232012, 0.496886, 1.09502", \
            "0.0369753, 0.0412197, 0.0504658, 0.0704231, 0.117848, 0.23208, 0.496886, 1.09502", \
            "0.0504163, 0.055316, 0.0655576, 0.0865847, 0.130735, 0.237056, 0.496886, 1.09502", \
            "0.0713988, 0.077456, 0.0898781, 0.114099, 0.161043, 0.258875, 0.50271, 1.09502", \
            "0.103824, 0.111501, 0.1271, 0.156835, 0.211248, 0.31369, 0.535117, 1.09922", \
            "0.154286, 0.164104, 0.183965, 0.221426, 0.288141, 0.405547, 0.628555, 1.14153" \
          );
        }
      }
    }
  }
}
