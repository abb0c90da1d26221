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
    cell_leakage_power : 0.00162837;
    leakage_power () {
      value : 7.50221e-06;
      when : "!A&!B&!C&!D&!E";
    }
    leakage_power () {
      value : 1.68152e-05;
      when : "!A&!B&!C&!D&E";
    }
    leakage_power () {
      value : 1.66617e-05;
      when : "!A&!B&!C&D&!E";
    }
    leakage_power () {
      value : 0.000125061;
      when : "!A&!B&!C&D&E";
    }
    leakage_power () {
      value : 9.06301e-06;
      when : "!A&!B&C&!D&!E";
    }
    leakage_power () {
      value : 6.35737e-05;
      when : "!A&!B&C&!D&E";
    }
    leakage_power () {
      value : 8.08437e-05;
      when : "!A&!B&C&D&!E";
    }
    leakage_power () {
      value : 0.00839931;
      when : "!A&!B&C&D&E";
    }
    leakage_power () {
      value : 9.06296e-06;
      when : "!A&B&!C&!D&!E";
    }
    leakage_power () {
      value : 6.35725e-05;
      when : "!A&B&!C&!D&E";
    }
    leakage_power () {
      value : 8.08437e-05;
      when : "!A&B&!C&D&!E";
    }
    leakage_power () {
      value : 0.00587625;
      when : "!A&B&!C&D&E";
    }
    leakage_power () {
      value : 9.06298e-06;
      when : "!A&B&C&!D&!E";
    }
    leakage_power () {
      value : 6.35739e-05;
      when : "!A&B&C&!D&E";
    }
    leakage_power () {
      value : 8.08437e-05;
      when : "!A&B&C&D&!E";
    }
    leakage_power () {
      value : 0.00831164;
      when : "!A&B&C&D&E";
    }
    leakage_power () {
      value : 9.06297e-06;
      when : "A&!B&!C&!D&!E";
    }
    leakage_power () {
      value : 6.35739e-05;
      when : "A&!B&!C&!D&E";
    }
    leakage_power () {
      value : 8.08437e-05;
      when : "A&!B&!C&D&!E";
    }
    leakage_power () {
      value : 0.00583569;
      when : "A&!B&!C&D&E";
    }
    leakage_power () {
      value : 9.06295e-06;
      when : "A&!B&C&!D&!E";
    }
    leakage_power () {
      value : 6.35739e-05;
      when : "A&!B&C&!D&E";
    }
    leakage_power () {
      value : 8.08437e-05;
      when : "A&!B&C&D&!E";
    }
    leakage_power () {
      value : 0.00831334;
      when : "A&!B&C&D&E";
    }
    leakage_power () {
      value : 9.06295e-06;
      when : "A&B&!C&!D&!E";
    }
    leakage_power () {
      value : 6.35739e-05;
      when : "A&B&!C&!D&E";
    }
    leakage_power () {
      value : 8.08437e-05;
      when : "A&B&!C&D&!E";
    }
    leakage_power () {
      value : 0.00582405;
      when : "A&B&!C&D&E";
    }
    leakage_power () {
      value : 9.06294e-06;
      when : "A&B&C&!D&!E";
    }
    leakage_power () {
      value : 6.35739e-05;
      when : "A&B&C&!D&E";
    }
    leakage_power () {
      value : 8.08437e-05;
      when : "A&B&C&D&!E";
    }
    leakage_power () {
      value : 0.00830715;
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
      capacitance : 0.00202736;
      rise_capacitance : 0.00204975;
      fall_capacitance : 0.00200496;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("E") {
      direction : input;
      capacitance : 0.00206911;
      rise_capacitance : 0.0020685;
      fall_capacitance : 0.00206973;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "!(D&E&(A|B|C))";
      max_capacitance : 0.0485322;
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
            "0.146074, 0.163447, 0.202626, 0.290698, 0.489041, 0.935529, 1.94274, 4.21532", \
            "0.146074, 0.163456, 0.202637, 0.290708, 0.489063, 0.935145, 1.94276, 4.21486", \
            "0.146074, 0.163464, 0.202608, 0.290702, 0.489038, 0.935637, 1.94274, 4.21507", \
            "0.146087, 0.163389, 0.202639, 0.290735, 0.489132, 0.9355, 1.94274, 4.21511", \
            "0.146079, 0.163463, 0.202627, 0.290719, 0.489127, 0.93541, 1.94272, 4.21509", \
            "0.146177, 0.163493, 0.202652, 0.290689, 0.489095, 0.935639, 1.94254, 4.2153", \
            "0.151023, 0.167635, 0.205333, 0.291364, 0.4891, 0.935471, 1.94281, 4.21507", \
            "0.168387, 0.184281, 0.219943, 0.302018, 0.492837, 0.935645, 1.94273, 4.21504", \
            "0.201691, 0.218412, 0.255275, 0.336056, 0.516144, 0.942518, 1.94282, 4.21511", \
            "0.261094, 0.278645, 0.317761, 0.401699, 0.582158, 0.98415, 1.95017, 4.21496" \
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
            "0.0582992, 0.0654315, 0.0813052, 0.116537, 0.195355, 0.373009, 0.774893, 1.68275", \
            "0.0582163, 0.0653537, 0.0812438, 0.116514, 0.195328, 0.373024, 0.774902, 1.68273", \
            "0.0581446, 0.0652882, 0.0811782, 0.116478, 0.195324, 0.373022, 0.774923, 1.68275", \
            "0.0579867, 0.065157, 0.0810909, 0.116441, 0.195323, 0.372965, 0.774909, 1.68275", \
            "0.0581713, 0.0651876, 0.0809501, 0.116278, 0.19528, 0.372991, 0.774901, 1.68276", \
            "0.0619581, 0.0685229, 0.0835426, 0.117659, 0.195386, 0.372992, 0.774881, 1.68276", \
            "0.071704, 0.0782733, 0.0929709, 0.125293, 0.199633, 0.373517, 0.774922, 1.68276", \
            "0.0907034, 0.0973984, 0.112232, 0.14476, 0.216339, 0.381875, 0.775273, 1.68279", \
            "0.124173, 0.131664, 0.147729, 0.181712, 0.253748, 0.412169, 0.787737, 1.68283", \
            "0.177391, 0.18665, 0.205954, 0.245137, 0.322326, 0.481774, 0.836302, 1.69673" \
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
            "0.169123, 0.182598, 0.212503, 0.278533, 0.42501, 0.751882, 1.48678, 3.14357", \
            "0.171314, 0.184809, 0.214745, 0.280795, 0.427287, 0.754183, 1.4891, 3.1459", \
            "0.175713, 0.189234, 0.21921, 0.285334, 0.431895, 0.75884, 1.49379, 3.15062", \
            "0.183883, 0.197441, 0.227486, 0.293724, 0.440415, 0.767455, 1.50246, 3.15934", \
            "0.197877, 0.211448, 0.241544, 0.307892, 0.454739, 0.781938, 1.51705, 3.17397", \
            "0.221472, 0.235063, 0.26516, 0.331563, 0.478538, 0.805939, 1.54122, 3.19826", \
            "0.262287, 0.275831, 0.30591, 0.372325, 0.51939, 0.84699, 1.58251, 3.23968", \
            "0.324952, 0.340552, 0.373982, 0.443224, 0.590557, 0.918412, 1.65425, 3.31172", \
            "0.411997, 0.431023, 0.47125, 0.552882, 0.713738, 1.04297, 1.77939, 3.43736", \
            "0.525749, 0.5505, 0.602445, 0.705493, 0.899411, 1.25945, 1.99774, 3.6565" \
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
            "0.146065, 0.163464, 0.202627, 0.29067, 0.489132, 0.935536, 1.94276, 4.21509", \
            "0.146074, 0.163461, 0.202637, 0.29067, 0.489036, 0.935451, 1.94273, 4.2151", \
            "0.146075, 0.163465, 0.202627, 0.290721, 0.489061, 0.935487, 1.94272, 4.21511", \
            "0.146087, 0.163461, 0.202628, 0.290704, 0.489062, 0.935661, 1.94272, 4.2151", \
            "0.14608, 0.163464, 0.202597, 0.290694, 0.489127, 0.935563, 1.94278, 4.21508", \
            "0.146382, 0.163617, 0.202665, 0.290715, 0.489127, 0.935546, 1.94277, 4.21511", \
            "0.154365, 0.170517, 0.207491, 0.292193, 0.489129, 0.93554, 1.94278, 4.21511", \
            "0.179673, 0.194861, 0.22825, 0.306953, 0.493985, 0.935559, 1.94272, 4.21511", \
            "0.224917, 0.241482, 0.277781, 0.354704, 0.524695, 0.94267, 1.94259, 4.21511", \
            "0.297191, 0.316657, 0.358229, 0.443115, 0.615037, 0.995306, 1.94877, 4.21498" \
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
            "0.0501244, 0.057568, 0.0743938, 0.112221, 0.197699, 0.390341, 0.825423, 1.80768", \
            "0.0501227, 0.0575646, 0.0743882, 0.112222, 0.197696, 0.390355, 0.825393, 1.80767", \
            "0.0501133, 0.0575688, 0.0743909, 0.112238, 0.197695, 0.390356, 0.825409, 1.80747", \
            "0.0501075, 0.057568, 0.0743892, 0.112243, 0.19769, 0.390226, 0.825383, 1.80727", \
            "0.0507368, 0.0580206, 0.0745398, 0.112223, 0.197694, 0.390336, 0.825391, 1.8074", \
            "0.0554395, 0.0621957, 0.0777753, 0.113948, 0.197809, 0.390363, 0.825422, 1.80739", \
            "0.0669385, 0.073808, 0.0890547, 0.122922, 0.202482, 0.39054, 0.825399, 1.80732", \
            "0.0885915, 0.0958164, 0.111613, 0.145935, 0.221103, 0.398883, 0.82526, 1.80739", \
            "0.124693, 0.133103, 0.150947, 0.187685, 0.264364, 0.431298, 0.836652, 1.80766", \
            "0.180636, 0.190982, 0.213043, 0.25619, 0.340227, 0.510028, 0.886531, 1.81761" \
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
            "0.0411285, 0.0493878, 0.0680673, 0.110158, 0.205117, 0.419206, 0.90264, 1.99485", \
            "0.041128, 0.0493956, 0.0680457, 0.110162, 0.205116, 0.419226, 0.902798, 1.99485", \
            "0.0411511, 0.049393, 0.068065, 0.11016, 0.205127, 0.41922, 0.902751, 1.99476", \
            "0.041264, 0.0494739, 0.0680957, 0.110164, 0.20511, 0.419187, 0.902713, 1.99484", \
            "0.0426712, 0.0504555, 0.0684743, 0.110189, 0.205129, 0.419214, 0.902712, 1.99489", \
            "0.0497175, 0.0566323, 0.0729215, 0.112201, 0.205202, 0.419225, 0.902664, 1.9946", \
            "0.0643031, 0.0713398, 0.0872717, 0.122964, 0.209805, 0.419262, 0.902745, 1.99479", \
            "0.08945, 0.0972066, 0.114079, 0.15024, 0.230248, 0.426482, 0.902768, 1.99483", \
            "0.128798, 0.138074, 0.157802, 0.197833, 0.279956, 0.459906, 0.910745, 1.99488", \
            "0.189316, 0.200732, 0.224682, 0.272662, 0.364622, 0.547142, 0.959315, 1.99982" \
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
            "0.0373196, 0.0415605, 0.0509729, 0.0718384, 0.118419, 0.222913, 0.458502, 0.990156", \
            "0.040341, 0.0446222, 0.0541004, 0.075049, 0.121703, 0.226253, 0.461862, 0.993533", \
            "0.0456777, 0.049995, 0.0595429, 0.0805986, 0.127365, 0.231992, 0.467645, 0.999339", \
            "0.0552665, 0.0595921, 0.0691738, 0.0903169, 0.137211, 0.24196, 0.47769, 1.00942", \
            "0.0722159, 0.0768324, 0.0863581, 0.107496, 0.154475, 0.259352, 0.495191, 1.02698", \
            "0.096134, 0.102327, 0.114768, 0.137929, 0.184856, 0.28979, 0.525733, 1.05761", \
            "0.127945, 0.136393, 0.153335, 0.1847, 0.238341, 0.343168, 0.579112, 1.11106", \
            "0.169559, 0.181117, 0.204338, 0.247322, 0.320224, 0.436896, 0.672617, 1.20447", \
            "0.224252, 0.239768, 0.27118, 0.329877, 0.429848, 0.587249, 0.836441, 1.36788", \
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
            "0.0654542, 0.0718642, 0.0856535, 0.114889, 0.177602, 0.335776, 0.697884, 1.51558", \
            "0.067944, 0.0743738, 0.0882082, 0.117515, 0.180223, 0.338355, 0.700498, 1.51823", \
            "0.0722508, 0.0786955, 0.0925624, 0.121936, 0.184667, 0.342775, 0.704985, 1.52275", \
            "0.0794655, 0.0858896, 0.0997471, 0.12917, 0.191905, 0.35001, 0.712326, 1.53015", \
            "0.0922175, 0.0984833, 0.112179, 0.141555, 0.204379, 0.362335, 0.724837, 1.54273", \
            "0.113381, 0.120054, 0.134219, 0.163298, 0.22612, 0.38381, 0.746574, 1.56468", \
            "0.143348, 0.151101, 0.167237, 0.199716, 0.26406, 0.421284, 0.784509, 1.60287", \
            "0.18146, 0.191323, 0.211675, 0.251349, 0.325725, 0.486603, 0.850669, 1.66957", \
            "0.225437, 0.238339, 0.265018, 0.316842, 0.411046, 0.594907, 0.965732, 1.78582", \
            "0.271823, 0.288756, 0.323934, 0.392571, 0.517064, 0.746007, 1.16355, 1.98793" \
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
            "0.0581349, 0.0652639, 0.0811284, 0.11642, 0.205114, 0.419237, 0.902743, 1.99489", \
            "0.0581317, 0.0652647, 0.081139, 0.116424, 0.205128, 0.41918, 0.902809, 1.99489", \
            "0.0580555, 0.0652056, 0.0811293, 0.116426, 0.20508, 0.419135, 0.902808, 1.99489", \
            "0.0576011, 0.0648416, 0.0809082, 0.116341, 0.205136, 0.419194, 0.902805, 1.99489", \
            "0.0582377, 0.0651733, 0.0807213, 0.115968, 0.205132, 0.419209, 0.902733, 1.99466", \
            "0.0644545, 0.070555, 0.0848215, 0.118066, 0.205717, 0.419228, 0.902794, 1.99477", \
            "0.0785936, 0.085179, 0.0993723, 0.130295, 0.213167, 0.41951, 0.902775, 1.99489", \
            "0.103007, 0.110445, 0.126117, 0.161795, 0.240501, 0.429743, 0.902765, 1.99472", \
            "0.140288, 0.149433, 0.168513, 0.212395, 0.297734, 0.472627, 0.912955, 1.9949", \
            "0.19494, 0.206921, 0.232614, 0.288011, 0.388671, 0.574877, 0.973243, 2.00049" \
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
            "0.0275388, 0.0318843, 0.0414008, 0.0622891, 0.108793, 0.213144, 0.448582, 0.980141", \
            "0.0304525, 0.0348242, 0.0444286, 0.0654634, 0.112098, 0.21655, 0.452036, 0.983988", \
            "0.0358097, 0.0401633, 0.0497888, 0.0709443, 0.117739, 0.222334, 0.457893, 0.989679", \
            "0.0455728, 0.0498438, 0.0593971, 0.0805781, 0.127531, 0.23228, 0.46796, 0.999993", \
            "0.0599094, 0.0656122, 0.0765925, 0.0976893, 0.144691, 0.24962, 0.485443, 1.01734", \
            "0.0788473, 0.0866273, 0.101512, 0.127657, 0.174955, 0.279937, 0.515923, 1.04837", \
            "0.103553, 0.114254, 0.134686, 0.170351, 0.228103, 0.333172, 0.569196, 1.10181", \
            "0.13564, 0.150146, 0.178095, 0.227131, 0.305957, 0.426765, 0.662533, 1.1949", \
            "0.178185, 0.197367, 0.234837, 0.30158, 0.409803, 0.573916, 0.826254, 1.35835", \
            "0.236027, 0.260844, 0.309834, 0.398878, 0.546436, 0.771625, 1.10256, 1.64405" \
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
