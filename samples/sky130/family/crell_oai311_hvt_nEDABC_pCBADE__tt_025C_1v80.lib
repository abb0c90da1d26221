/* Written by Crell from its own ngspice runs; header from the kit's Liberty. */
library ("crell_oai311_hvt_nEDABC_pCBADE__tt_025C_1v80") {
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
  cell ("crell_oai311_hvt_nEDABC_pCBADE") {
    area : 5.7816;
    cell_leakage_power : 0.00162839;
    leakage_power () {
      value : 7.58456e-06;
      when : "!A&!B&!C&!D&!E";
    }
    leakage_power () {
      value : 1.6913e-05;
      when : "!A&!B&!C&!D&E";
    }
    leakage_power () {
      value : 1.67491e-05;
      when : "!A&!B&!C&D&!E";
    }
    leakage_power () {
      value : 0.000125158;
      when : "!A&!B&!C&D&E";
    }
    leakage_power () {
      value : 9.14425e-06;
      when : "!A&!B&C&!D&!E";
    }
    leakage_power () {
      value : 6.36725e-05;
      when : "!A&!B&C&!D&E";
    }
    leakage_power () {
      value : 8.09243e-05;
      when : "!A&!B&C&D&!E";
    }
    leakage_power () {
      value : 0.00839923;
      when : "!A&!B&C&D&E";
    }
    leakage_power () {
      value : 9.15049e-06;
      when : "!A&B&!C&!D&!E";
    }
    leakage_power () {
      value : 6.36663e-05;
      when : "!A&B&!C&!D&E";
    }
    leakage_power () {
      value : 8.09275e-05;
      when : "!A&B&!C&D&!E";
    }
    leakage_power () {
      value : 0.00587604;
      when : "!A&B&!C&D&E";
    }
    leakage_power () {
      value : 9.14581e-06;
      when : "!A&B&C&!D&!E";
    }
    leakage_power () {
      value : 6.3571e-05;
      when : "!A&B&C&!D&E";
    }
    leakage_power () {
      value : 8.08338e-05;
      when : "!A&B&C&D&!E";
    }
    leakage_power () {
      value : 0.00831153;
      when : "!A&B&C&D&E";
    }
    leakage_power () {
      value : 9.13332e-06;
      when : "A&!B&!C&!D&!E";
    }
    leakage_power () {
      value : 6.36647e-05;
      when : "A&!B&!C&!D&E";
    }
    leakage_power () {
      value : 8.084e-05;
      when : "A&!B&!C&D&!E";
    }
    leakage_power () {
      value : 0.00583566;
      when : "A&!B&!C&D&E";
    }
    leakage_power () {
      value : 9.20201e-06;
      when : "A&!B&C&!D&!E";
    }
    leakage_power () {
      value : 6.36756e-05;
      when : "A&!B&C&!D&E";
    }
    leakage_power () {
      value : 8.07339e-05;
      when : "A&!B&C&D&!E";
    }
    leakage_power () {
      value : 0.00831306;
      when : "A&!B&C&D&E";
    }
    leakage_power () {
      value : 9.19265e-06;
      when : "A&B&!C&!D&!E";
    }
    leakage_power () {
      value : 6.35741e-05;
      when : "A&B&!C&!D&E";
    }
    leakage_power () {
      value : 8.06386e-05;
      when : "A&B&!C&D&!E";
    }
    leakage_power () {
      value : 0.00582411;
      when : "A&B&!C&D&E";
    }
    leakage_power () {
      value : 9.29881e-06;
      when : "A&B&C&!D&!E";
    }
    leakage_power () {
      value : 6.36709e-05;
      when : "A&B&C&!D&E";
    }
    leakage_power () {
      value : 8.09306e-05;
      when : "A&B&C&D&!E";
    }
    leakage_power () {
      value : 0.00830697;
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
      capacitance : 0.00200146;
      rise_capacitance : 0.00201048;
      fall_capacitance : 0.00199244;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : input;
      capacitance : 0.00185921;
      rise_capacitance : 0.00187055;
      fall_capacitance : 0.00184787;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("C") {
      direction : input;
      capacitance : 0.00169375;
      rise_capacitance : 0.00171493;
      fall_capacitance : 0.00167257;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("D") {
      direction : input;
      capacitance : 0.00202486;
      rise_capacitance : 0.00204681;
      fall_capacitance : 0.00200291;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("E") {
      direction : input;
      capacitance : 0.00206834;
      rise_capacitance : 0.0020685;
      fall_capacitance : 0.00206818;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "!(D&E&(A|B|C))";
      max_capacitance : 0.0485468;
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
            "0.186783, 0.200265, 0.23017, 0.296204, 0.44268, 0.769567, 1.50448, 3.16127", \
            "0.18932, 0.202829, 0.232758, 0.298822, 0.445331, 0.772228, 1.50716, 3.16399", \
            "0.194263, 0.20779, 0.237792, 0.303947, 0.450533, 0.777491, 1.51245, 3.1693", \
            "0.202905, 0.216485, 0.246564, 0.312837, 0.45957, 0.786649, 1.52167, 3.17852", \
            "0.217153, 0.230739, 0.260867, 0.327264, 0.474167, 0.801426, 1.53657, 3.19352", \
            "0.240171, 0.253755, 0.283862, 0.350276, 0.497314, 0.824783, 1.56013, 3.21718", \
            "0.277154, 0.290679, 0.320742, 0.387094, 0.53412, 0.861734, 1.59728, 3.25449", \
            "0.332893, 0.3476, 0.37958, 0.447473, 0.594475, 0.922111, 1.65787, 3.31534", \
            "0.40953, 0.426439, 0.462843, 0.539077, 0.695603, 1.02434, 1.76032, 3.41813", \
            "0.511815, 0.532566, 0.576691, 0.667036, 0.846386, 1.1994, 1.93736, 3.59556" \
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
            "0.146039, 0.163447, 0.202544, 0.290698, 0.489041, 0.935416, 1.94274, 4.21511", \
            "0.146019, 0.163456, 0.202636, 0.29067, 0.489028, 0.935145, 1.94276, 4.21486", \
            "0.146044, 0.163464, 0.202608, 0.29068, 0.488879, 0.935637, 1.94215, 4.21502", \
            "0.146035, 0.163389, 0.202639, 0.290708, 0.488957, 0.935288, 1.94274, 4.21473", \
            "0.146037, 0.163463, 0.202585, 0.290643, 0.489094, 0.935215, 1.94262, 4.21506", \
            "0.146066, 0.163423, 0.202592, 0.290689, 0.488888, 0.935639, 1.94251, 4.21383", \
            "0.149227, 0.166038, 0.204216, 0.290923, 0.489031, 0.935377, 1.94274, 4.21476", \
            "0.164372, 0.180438, 0.216661, 0.299829, 0.491829, 0.935645, 1.94273, 4.21504", \
            "0.195011, 0.21204, 0.249532, 0.331368, 0.513195, 0.941445, 1.94282, 4.21398", \
            "0.25105, 0.269314, 0.309039, 0.394477, 0.576918, 0.981425, 1.94946, 4.21496" \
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
            "0.0742529, 0.0805797, 0.0942446, 0.123341, 0.185662, 0.321662, 0.624402, 1.30458", \
            "0.0769351, 0.0832705, 0.0969278, 0.126026, 0.188342, 0.324344, 0.627087, 1.30726", \
            "0.0816237, 0.0879577, 0.101614, 0.13071, 0.193032, 0.32904, 0.631784, 1.31195", \
            "0.0890937, 0.095423, 0.10909, 0.1382, 0.200536, 0.336552, 0.639305, 1.31949", \
            "0.100807, 0.107095, 0.120726, 0.149837, 0.212212, 0.34826, 0.651032, 1.33123", \
            "0.119116, 0.125566, 0.139353, 0.168317, 0.230706, 0.36683, 0.669652, 1.34988", \
            "0.144808, 0.151868, 0.166863, 0.197902, 0.261354, 0.397606, 0.700555, 1.38085", \
            "0.179487, 0.187758, 0.2051, 0.240186, 0.310108, 0.450327, 0.75362, 1.43412", \
            "0.220823, 0.231522, 0.253677, 0.297132, 0.379038, 0.53498, 0.845509, 1.52658", \
            "0.26231, 0.276688, 0.306462, 0.36442, 0.469896, 0.655038, 0.997837, 1.68721" \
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
            "0.0582816, 0.0654011, 0.0812885, 0.116487, 0.195319, 0.373009, 0.774893, 1.68271", \
            "0.0582024, 0.0653537, 0.0812334, 0.1165, 0.19532, 0.372898, 0.774736, 1.68255", \
            "0.0581446, 0.0652882, 0.0811748, 0.116478, 0.195324, 0.373022, 0.774802, 1.68257", \
            "0.0579867, 0.065157, 0.0810909, 0.116441, 0.195308, 0.372964, 0.774909, 1.68275", \
            "0.0579932, 0.0650782, 0.0809155, 0.116278, 0.19528, 0.372961, 0.774901, 1.68214", \
            "0.060852, 0.0675749, 0.0828368, 0.117219, 0.1952, 0.372992, 0.774781, 1.68276", \
            "0.0694072, 0.0761534, 0.0910937, 0.123811, 0.198914, 0.373289, 0.774922, 1.68253", \
            "0.0863897, 0.0932886, 0.108535, 0.1418, 0.214281, 0.381035, 0.775138, 1.68279", \
            "0.117437, 0.12515, 0.141652, 0.176512, 0.250138, 0.409984, 0.786967, 1.68283", \
            "0.168066, 0.177576, 0.197462, 0.237569, 0.316463, 0.478045, 0.834573, 1.69617" \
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
            "0.169047, 0.182521, 0.212431, 0.278458, 0.424936, 0.751815, 1.48671, 3.14352", \
            "0.171242, 0.184737, 0.214669, 0.280722, 0.427217, 0.754117, 1.48902, 3.14583", \
            "0.175642, 0.189166, 0.219137, 0.285264, 0.431825, 0.758771, 1.49373, 3.15053", \
            "0.183813, 0.197363, 0.22742, 0.29365, 0.440339, 0.76738, 1.50238, 3.15921", \
            "0.197783, 0.211372, 0.241468, 0.307809, 0.45466, 0.781857, 1.51698, 3.17386", \
            "0.221401, 0.23497, 0.265085, 0.331476, 0.478458, 0.805857, 1.54114, 3.19812", \
            "0.262193, 0.275752, 0.30582, 0.37225, 0.519309, 0.846911, 1.58243, 3.23958", \
            "0.324865, 0.34045, 0.373899, 0.443143, 0.590465, 0.918333, 1.65418, 3.31163", \
            "0.411899, 0.430919, 0.471158, 0.552786, 0.713656, 1.0429, 1.77932, 3.43722", \
            "0.525617, 0.550392, 0.602365, 0.705408, 0.899323, 1.25938, 1.99767, 3.65643" \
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
            "0.146027, 0.163464, 0.202627, 0.290669, 0.488939, 0.935536, 1.94273, 4.21509", \
            "0.14605, 0.163457, 0.202637, 0.290669, 0.488897, 0.935264, 1.94273, 4.21456", \
            "0.146045, 0.163465, 0.202554, 0.290703, 0.489061, 0.935487, 1.94272, 4.2144", \
            "0.146087, 0.163379, 0.202625, 0.290704, 0.489029, 0.935265, 1.94272, 4.21506", \
            "0.146076, 0.163464, 0.202581, 0.290694, 0.489106, 0.935484, 1.94278, 4.21508", \
            "0.146226, 0.163533, 0.202665, 0.29067, 0.489127, 0.935546, 1.94277, 4.21482", \
            "0.152929, 0.169355, 0.206466, 0.291622, 0.489037, 0.935325, 1.94276, 4.21455", \
            "0.17671, 0.192036, 0.225898, 0.305494, 0.493434, 0.935559, 1.9425, 4.21511", \
            "0.220858, 0.237776, 0.274101, 0.351669, 0.523187, 0.942217, 1.94217, 4.21508", \
            "0.293596, 0.31293, 0.354851, 0.439479, 0.612047, 0.993426, 1.94849, 4.21446" \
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
            "0.075303, 0.0813328, 0.0946392, 0.123907, 0.188744, 0.333538, 0.659331, 1.39414", \
            "0.0782708, 0.0843056, 0.0976309, 0.126916, 0.19177, 0.336576, 0.662376, 1.39718", \
            "0.0832306, 0.0892956, 0.102662, 0.132002, 0.1969, 0.341736, 0.667554, 1.40238", \
            "0.0910596, 0.0971686, 0.11062, 0.140056, 0.205053, 0.349959, 0.675814, 1.41064", \
            "0.103213, 0.109367, 0.122901, 0.15249, 0.217655, 0.362688, 0.688626, 1.4235", \
            "0.122011, 0.128479, 0.142413, 0.17217, 0.237549, 0.382787, 0.708858, 1.44381", \
            "0.148117, 0.155466, 0.171143, 0.203691, 0.270599, 0.416172, 0.742503, 1.4776", \
            "0.182222, 0.191326, 0.210347, 0.24848, 0.323608, 0.473433, 0.800274, 1.53566", \
            "0.221316, 0.233471, 0.258623, 0.307616, 0.398277, 0.566975, 0.900411, 1.63653", \
            "0.258993, 0.275684, 0.310113, 0.376502, 0.495543, 0.699838, 1.06948, 1.81181" \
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
            "0.0501244, 0.0575631, 0.0743938, 0.112221, 0.197699, 0.390341, 0.825423, 1.80762", \
            "0.0501214, 0.0575646, 0.0743769, 0.112219, 0.197689, 0.390355, 0.825393, 1.80678", \
            "0.0501007, 0.0575688, 0.0743909, 0.112238, 0.197657, 0.390356, 0.825409, 1.80697", \
            "0.050098, 0.0575557, 0.0743892, 0.112242, 0.197676, 0.390226, 0.825303, 1.80678", \
            "0.0502607, 0.0576403, 0.0744031, 0.11221, 0.197694, 0.390336, 0.825342, 1.8074", \
            "0.0536672, 0.0606394, 0.0766245, 0.113296, 0.197706, 0.390363, 0.825368, 1.80688", \
            "0.0634673, 0.0705656, 0.0862434, 0.120855, 0.201433, 0.39048, 0.825108, 1.80732", \
            "0.0825934, 0.0901279, 0.106464, 0.141853, 0.2184, 0.397952, 0.825248, 1.80686", \
            "0.11581, 0.124525, 0.143129, 0.181132, 0.259661, 0.428815, 0.835701, 1.80746", \
            "0.16851, 0.179396, 0.202224, 0.247317, 0.333208, 0.505303, 0.884332, 1.8169" \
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
            "0.128624, 0.14211, 0.172034, 0.238064, 0.38455, 0.711434, 1.44636, 3.10315", \
            "0.130795, 0.144315, 0.174264, 0.240351, 0.386862, 0.713777, 1.44872, 3.10553", \
            "0.134871, 0.148429, 0.178455, 0.244637, 0.391245, 0.718227, 1.45318, 3.11007", \
            "0.142352, 0.155958, 0.186087, 0.252435, 0.399204, 0.726325, 1.46137, 3.11827", \
            "0.156036, 0.169685, 0.199881, 0.26635, 0.413329, 0.740647, 1.47582, 3.13281", \
            "0.180888, 0.194523, 0.224702, 0.29117, 0.438263, 0.765767, 1.50112, 3.15818", \
            "0.226904, 0.239666, 0.269159, 0.335458, 0.48233, 0.809819, 1.54529, 3.20248", \
            "0.296893, 0.313162, 0.347187, 0.414676, 0.560511, 0.887378, 1.62263, 3.27983", \
            "0.387273, 0.408289, 0.45221, 0.538909, 0.699514, 1.02446, 1.75845, 3.41506", \
            "0.502964, 0.530112, 0.586929, 0.699451, 0.907014, 1.26692, 1.99774, 3.65227" \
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
            "0.145917, 0.163365, 0.202599, 0.29071, 0.489123, 0.935412, 1.9428, 4.2151", \
            "0.145939, 0.16331, 0.202594, 0.290627, 0.489126, 0.935353, 1.94251, 4.21336", \
            "0.145905, 0.163304, 0.202585, 0.290692, 0.489125, 0.935487, 1.94274, 4.21531", \
            "0.145843, 0.16329, 0.202471, 0.290616, 0.489071, 0.935546, 1.94244, 4.21499", \
            "0.145203, 0.162883, 0.202435, 0.290673, 0.489071, 0.935652, 1.94272, 4.21517", \
            "0.143833, 0.16105, 0.200587, 0.290424, 0.489027, 0.935304, 1.94259, 4.21433", \
            "0.155227, 0.170869, 0.206638, 0.290379, 0.488917, 0.935483, 1.94275, 4.21501", \
            "0.187691, 0.204493, 0.237654, 0.312071, 0.493445, 0.935161, 1.94272, 4.21336", \
            "0.236649, 0.256568, 0.297287, 0.377591, 0.538412, 0.943653, 1.94282, 4.21477", \
            "0.308944, 0.334035, 0.384732, 0.482086, 0.659616, 1.01824, 1.94791, 4.21498" \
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
            "0.0667297, 0.0731335, 0.0873924, 0.119158, 0.190434, 0.350813, 0.712936, 1.53065", \
            "0.069548, 0.0760323, 0.0904141, 0.122332, 0.193723, 0.354193, 0.716353, 1.53409", \
            "0.0743465, 0.0809315, 0.0954696, 0.127586, 0.199159, 0.359751, 0.721975, 1.53976", \
            "0.0822995, 0.0889747, 0.103695, 0.136052, 0.207875, 0.368647, 0.730974, 1.54879", \
            "0.0950685, 0.10181, 0.116672, 0.149291, 0.221419, 0.382455, 0.744942, 1.56283", \
            "0.114213, 0.12162, 0.13736, 0.170356, 0.242845, 0.404216, 0.766953, 1.58499", \
            "0.139576, 0.148504, 0.166999, 0.204134, 0.278574, 0.440461, 0.803593, 1.62184", \
            "0.170324, 0.182057, 0.205877, 0.2515, 0.336758, 0.502739, 0.866538, 1.68528", \
            "0.203291, 0.21933, 0.251628, 0.312103, 0.418578, 0.60702, 0.975824, 1.79547", \
            "0.232092, 0.254439, 0.299127, 0.381802, 0.523594, 0.756871, 1.16401, 1.98702" \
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
            "0.0411129, 0.0493737, 0.0680673, 0.110157, 0.205108, 0.419206, 0.902382, 1.99481", \
            "0.0411076, 0.049385, 0.0680457, 0.110162, 0.20507, 0.419226, 0.902675, 1.99453", \
            "0.0411154, 0.0493877, 0.0680557, 0.11016, 0.205127, 0.41919, 0.902577, 1.99424", \
            "0.0411353, 0.0494098, 0.0680523, 0.110164, 0.20511, 0.419148, 0.902713, 1.99484", \
            "0.0416141, 0.04971, 0.0681851, 0.110174, 0.2051, 0.419214, 0.902581, 1.99463", \
            "0.0464876, 0.0537925, 0.0709786, 0.111262, 0.205125, 0.419135, 0.902451, 1.99458", \
            "0.058507, 0.0660688, 0.0828629, 0.119927, 0.208601, 0.419171, 0.902745, 1.99479", \
            "0.0803244, 0.0886848, 0.106632, 0.144727, 0.226891, 0.425397, 0.902761, 1.99448", \
            "0.115588, 0.125707, 0.146945, 0.189265, 0.274205, 0.45696, 0.910043, 1.99488", \
            "0.1712, 0.183887, 0.21006, 0.260841, 0.355788, 0.542285, 0.957095, 1.99928" \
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
            "0.0373196, 0.0415603, 0.0509725, 0.071838, 0.118416, 0.222913, 0.458498, 0.990125", \
            "0.040341, 0.0446217, 0.0541002, 0.075049, 0.121703, 0.226247, 0.461853, 0.993511", \
            "0.0456777, 0.0499942, 0.0595429, 0.0805982, 0.127364, 0.231992, 0.467645, 0.999339", \
            "0.0552657, 0.0595921, 0.0691738, 0.0903161, 0.137209, 0.241958, 0.47769, 1.00941", \
            "0.0722149, 0.0768311, 0.086358, 0.107495, 0.154475, 0.259347, 0.495184, 1.02698", \
            "0.0961328, 0.102325, 0.114768, 0.137929, 0.184851, 0.28979, 0.525733, 1.0576", \
            "0.127942, 0.136393, 0.153335, 0.1847, 0.238341, 0.343165, 0.579112, 1.11105", \
            "0.169556, 0.181117, 0.204333, 0.247322, 0.320223, 0.436895, 0.672599, 1.20446", \
            "0.224252, 0.239768, 0.27118, 0.329877, 0.429845, 0.587249, 0.83644, 1.36787", \
            "0.297086, 0.317461, 0.359084, 0.438036, 0.574571, 0.790332, 1.11457, 1.65393" \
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
            "0.0466216, 0.0532164, 0.0679646, 0.100506, 0.172544, 0.331615, 0.674357, 1.43928", \
            "0.0466232, 0.0532181, 0.0679656, 0.100505, 0.172534, 0.331612, 0.674417, 1.43921", \
            "0.0466155, 0.0532175, 0.0679676, 0.10051, 0.172557, 0.331623, 0.674438, 1.43918", \
            "0.047434, 0.0536398, 0.067955, 0.100509, 0.172554, 0.331621, 0.674355, 1.43922", \
            "0.0533747, 0.0587619, 0.0714079, 0.101336, 0.172549, 0.331616, 0.674427, 1.43963", \
            "0.0709058, 0.0742607, 0.0842463, 0.109878, 0.17454, 0.331641, 0.674429, 1.43931", \
            "0.101212, 0.105526, 0.115086, 0.135334, 0.190022, 0.333802, 0.674432, 1.43929", \
            "0.147181, 0.152376, 0.16403, 0.187982, 0.234659, 0.357323, 0.675115, 1.43928", \
            "0.217671, 0.223984, 0.238117, 0.268018, 0.32473, 0.429743, 0.704677, 1.43937", \
            "0.318734, 0.326976, 0.345577, 0.384101, 0.456999, 0.581587, 0.814352, 1.46568" \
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
            "0.0652928, 0.0717032, 0.0854926, 0.114731, 0.17742, 0.335562, 0.697668, 1.51537", \
            "0.0677827, 0.0742177, 0.0880483, 0.117355, 0.180048, 0.338145, 0.700293, 1.51802", \
            "0.072083, 0.0785314, 0.092391, 0.121767, 0.184479, 0.342558, 0.704786, 1.52251", \
            "0.0792942, 0.0857183, 0.0995748, 0.128994, 0.191711, 0.349788, 0.71211, 1.52992", \
            "0.0920546, 0.0983184, 0.112002, 0.141378, 0.204204, 0.362117, 0.724608, 1.54252", \
            "0.113203, 0.119887, 0.134044, 0.163128, 0.225951, 0.383587, 0.746363, 1.56443", \
            "0.143148, 0.150899, 0.167047, 0.199535, 0.263897, 0.421067, 0.784311, 1.60267", \
            "0.181215, 0.191068, 0.211444, 0.251155, 0.325555, 0.486404, 0.850471, 1.66937", \
            "0.225151, 0.238052, 0.264757, 0.316621, 0.410845, 0.594698, 0.965542, 1.78561", \
            "0.271509, 0.288459, 0.323666, 0.392327, 0.516818, 0.745783, 1.16339, 1.98768" \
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
            "0.0581287, 0.0652623, 0.081127, 0.11642, 0.205107, 0.419199, 0.902743, 1.99486", \
            "0.0581282, 0.0652484, 0.081139, 0.116398, 0.205128, 0.41918, 0.902668, 1.99447", \
            "0.0580453, 0.0652056, 0.0811023, 0.116426, 0.205065, 0.419132, 0.902756, 1.99489", \
            "0.0576011, 0.0648416, 0.0808983, 0.116332, 0.205136, 0.419194, 0.902465, 1.99472", \
            "0.0581203, 0.0650796, 0.0806761, 0.115959, 0.205132, 0.419166, 0.902605, 1.99457", \
            "0.0637222, 0.0699161, 0.0843652, 0.117772, 0.205515, 0.419194, 0.902559, 1.99465", \
            "0.077387, 0.0839646, 0.0983282, 0.128805, 0.212535, 0.41943, 0.902558, 1.99476", \
            "0.101205, 0.108724, 0.124518, 0.159476, 0.239077, 0.4292, 0.902735, 1.99472", \
            "0.138152, 0.147285, 0.166623, 0.209585, 0.295584, 0.47144, 0.912699, 1.9949", \
            "0.192632, 0.204621, 0.229143, 0.285095, 0.386431, 0.573189, 0.97202, 2.00046" \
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
            "0.0275388, 0.0318843, 0.0414005, 0.0622891, 0.108793, 0.213142, 0.44858, 0.980141", \
            "0.0304521, 0.0348239, 0.0444283, 0.0654626, 0.112097, 0.21655, 0.452036, 0.983988", \
            "0.0358097, 0.0401612, 0.049788, 0.0709443, 0.117739, 0.222334, 0.457884, 0.989679", \
            "0.0455728, 0.0498438, 0.0593957, 0.0805755, 0.127529, 0.232276, 0.46796, 0.999993", \
            "0.059908, 0.0656113, 0.0765925, 0.0976843, 0.144691, 0.249618, 0.485431, 1.01734", \
            "0.0788468, 0.0866264, 0.10151, 0.127657, 0.174955, 0.279937, 0.515918, 1.04837", \
            "0.103553, 0.114243, 0.134685, 0.170351, 0.228103, 0.333172, 0.569193, 1.10181", \
            "0.135637, 0.150146, 0.178091, 0.227129, 0.305956, 0.426765, 0.662524, 1.1949", \
            "0.178185, 0.197367, 0.234837, 0.301578, 0.409801, 0.573913, 0.826245, 1.35835", \
            "0.236027, 0.260842, 0.309834, 0.398878, 0.546436, 0.771622, 1.10256, 1.64405" \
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
            "0.0374254, 0.0442248, 0.0592829, 0.0921057, 0.164234, 0.323304, 0.666051, 1.43071", \
            "0.0374247, 0.0442246, 0.0592813, 0.0921056, 0.164233, 0.32334, 0.666061, 1.43073", \
            "0.0374604, 0.0442293, 0.0592838, 0.0921029, 0.164234, 0.323329, 0.666012, 1.4307", \
            "0.0404754, 0.0462224, 0.0598775, 0.092104, 0.164234, 0.323318, 0.66606, 1.43078", \
            "0.0497285, 0.0541297, 0.0655186, 0.0940335, 0.164241, 0.323324, 0.666087, 1.43075", \
            "0.0714671, 0.0746317, 0.081774, 0.104839, 0.167237, 0.323335, 0.665982, 1.43073", \
            "0.10357, 0.106993, 0.115378, 0.133873, 0.184931, 0.326197, 0.666046, 1.43073", \
            "0.152261, 0.156045, 0.165735, 0.187924, 0.232697, 0.351632, 0.666954, 1.43088", \
            "0.227061, 0.231105, 0.242299, 0.269328, 0.323953, 0.426614, 0.69803, 1.43094", \
            "0.329385, 0.335414, 0.350647, 0.385927, 0.457086, 0.580952, 0.810833, 1.45825" \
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
            "0.0537125, 0.0601798, 0.0740404, 0.103349, 0.165838, 0.320164, 0.682289, 1.5", \
            "0.0558805, 0.0623805, 0.0762907, 0.105685, 0.168268, 0.322575, 0.684746, 1.5025", \
            "0.059954, 0.0664575, 0.0804044, 0.109876, 0.172574, 0.326813, 0.689067, 1.50686", \
            "0.0675157, 0.0739628, 0.0878748, 0.117374, 0.180177, 0.334207, 0.69661, 1.51445", \
            "0.0819006, 0.087918, 0.101454, 0.13078, 0.193614, 0.347182, 0.709757, 1.52771", \
            "0.106292, 0.113005, 0.126825, 0.154913, 0.217391, 0.369962, 0.732749, 1.55082", \
            "0.136573, 0.145117, 0.162679, 0.196665, 0.259774, 0.410163, 0.772946, 1.59113", \
            "0.172569, 0.183536, 0.206186, 0.250078, 0.329703, 0.481524, 0.843663, 1.6617", \
            "0.212967, 0.227135, 0.256443, 0.313548, 0.417264, 0.602229, 0.968495, 1.78541", \
            "0.2547, 0.272854, 0.310642, 0.38481, 0.520439, 0.756703, 1.18884, 2.00319" \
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
            "0.0583038, 0.0654009, 0.081223, 0.116445, 0.205115, 0.419212, 0.90249, 1.99473", \
            "0.0583308, 0.0654392, 0.0812635, 0.116465, 0.205121, 0.419225, 0.902795, 1.99458", \
            "0.0579431, 0.0652185, 0.0811876, 0.116465, 0.205134, 0.419149, 0.902576, 1.99474", \
            "0.0562799, 0.0637555, 0.0805163, 0.116322, 0.205055, 0.419191, 0.902641, 1.99484", \
            "0.0576435, 0.0644217, 0.0798481, 0.115252, 0.20508, 0.419187, 0.902763, 1.99484", \
            "0.0676405, 0.0734285, 0.0869219, 0.118543, 0.205015, 0.419189, 0.90261, 1.99401", \
            "0.0846555, 0.0921357, 0.107373, 0.138494, 0.216553, 0.419123, 0.902376, 1.99395", \
            "0.112015, 0.121195, 0.139613, 0.176269, 0.255421, 0.434712, 0.902725, 1.99453", \
            "0.152086, 0.163858, 0.187406, 0.233545, 0.32636, 0.496852, 0.917356, 1.9946", \
            "0.208968, 0.2247, 0.25572, 0.315494, 0.431035, 0.627261, 1.00671, 2.00258" \
          );
        }
      }
    }
  }
}
