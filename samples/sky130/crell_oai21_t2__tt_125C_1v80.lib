/* Written by Crell from its own ngspice runs; header from the kit's Liberty. */
library ("crell_oai21_t2__tt_125C_1v80") {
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
  cell ("crell_oai21_t2") {
    area : 3.6135;
    cell_leakage_power : 30.1079;
    leakage_power () {
      value : 0.0425139;
      when : "!A&!B&!C";
    }
    leakage_power () {
      value : 0.0616997;
      when : "!A&!B&C";
    }
    leakage_power () {
      value : 0.0616997;
      when : "!A&B&!C";
    }
    leakage_power () {
      value : 0.0616997;
      when : "!A&B&C";
    }
    leakage_power () {
      value : 0.136646;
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
      capacitance : 0.00222259;
      rise_capacitance : 0.00222228;
      fall_capacitance : 0.0022229;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : input;
      capacitance : 0.00218114;
      rise_capacitance : 0.00219158;
      fall_capacitance : 0.00217069;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("C") {
      direction : input;
      capacitance : 0.00216794;
      rise_capacitance : 0.00217851;
      fall_capacitance : 0.00215738;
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
            "0.0192536, 0.0227679, 0.0304115, 0.0470464, 0.0839101, 0.166495, 0.352525, 0.771249", \
            "0.0215466, 0.0250063, 0.0326343, 0.0493429, 0.0863029, 0.168961, 0.355031, 0.773774", \
            "0.0259147, 0.0292488, 0.0367475, 0.0534143, 0.0904374, 0.173173, 0.359294, 0.778064", \
            "0.0311307, 0.0356892, 0.0443617, 0.0608098, 0.0977656, 0.180532, 0.366697, 0.785485", \
            "0.03673, 0.0426415, 0.0540201, 0.0740769, 0.110904, 0.193539, 0.37968, 0.79849", \
            "0.0426737, 0.0501063, 0.0647151, 0.0910136, 0.134526, 0.216653, 0.40252, 0.821185", \
            "0.0489322, 0.0580526, 0.0762175, 0.109834, 0.16697, 0.257912, 0.442935, 0.86111", \
            "0.0548715, 0.065998, 0.088312, 0.130124, 0.203445, 0.322323, 0.514783, 0.931553", \
            "0.0590375, 0.0724253, 0.0997018, 0.151291, 0.242899, 0.396684, 0.638317, 1.05639", \
            "0.0591228, 0.0746103, 0.107292, 0.170657, 0.284148, 0.47764, 0.792884, 1.2779" \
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
            "0.0292894, 0.0345589, 0.0461574, 0.0714491, 0.127089, 0.251499, 0.532203, 1.16597", \
            "0.0293908, 0.0346098, 0.0462044, 0.0714862, 0.127111, 0.25151, 0.532206, 1.16597", \
            "0.0320935, 0.0363945, 0.0467402, 0.0715457, 0.127148, 0.251528, 0.532213, 1.16597", \
            "0.0391614, 0.0425683, 0.0512084, 0.0730222, 0.127206, 0.251558, 0.532224, 1.16597", \
            "0.0534575, 0.0566038, 0.0627196, 0.0810068, 0.129267, 0.2516, 0.532241, 1.16598", \
            "0.0713835, 0.075351, 0.0839378, 0.100692, 0.14183, 0.253249, 0.532265, 1.16598", \
            "0.0964371, 0.101291, 0.11209, 0.134055, 0.174157, 0.270832, 0.532544, 1.16599", \
            "0.132961, 0.138567, 0.151504, 0.179131, 0.231093, 0.322156, 0.553098, 1.166", \
            "0.187787, 0.194219, 0.209313, 0.242601, 0.308632, 0.423353, 0.630328, 1.18221", \
            "0.271096, 0.278701, 0.296641, 0.336472, 0.417208, 0.56473, 0.806325, 1.28915" \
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
            "0.0363629, 0.0410085, 0.0510446, 0.072634, 0.119781, 0.224477, 0.459733, 0.990262", \
            "0.0383917, 0.0430495, 0.0531231, 0.0747893, 0.122034, 0.226808, 0.462111, 0.992661", \
            "0.0422448, 0.0468996, 0.0569863, 0.0787106, 0.126058, 0.230934, 0.466304, 0.996891", \
            "0.0495638, 0.0540917, 0.0641065, 0.0858238, 0.133241, 0.238222, 0.473677, 1.00431", \
            "0.0622056, 0.0672503, 0.0774951, 0.0987622, 0.146098, 0.251114, 0.486639, 1.01733", \
            "0.0778098, 0.0841574, 0.0971181, 0.121949, 0.1692, 0.273968, 0.509422, 1.0401", \
            "0.0976597, 0.105519, 0.121672, 0.152982, 0.209759, 0.314718, 0.549622, 1.08005", \
            "0.123471, 0.133211, 0.15328, 0.192305, 0.263833, 0.38723, 0.620966, 1.15039", \
            "0.157489, 0.169592, 0.194585, 0.243255, 0.332575, 0.488275, 0.748281, 1.27475", \
            "0.203239, 0.218252, 0.249352, 0.310106, 0.421714, 0.616383, 0.944802, 1.49579" \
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
            "0.0338023, 0.0393191, 0.0517404, 0.0796964, 0.142821, 0.285249, 0.606911, 1.33307", \
            "0.0337472, 0.03929, 0.0517323, 0.0796968, 0.142822, 0.28525, 0.606911, 1.33307", \
            "0.0332845, 0.0390417, 0.0516685, 0.0796964, 0.142825, 0.285252, 0.606912, 1.33307", \
            "0.0342434, 0.0394626, 0.0514852, 0.0796038, 0.14283, 0.285255, 0.606913, 1.33307", \
            "0.0408179, 0.0452744, 0.05582, 0.0810827, 0.142759, 0.285253, 0.606914, 1.33307", \
            "0.0517015, 0.057453, 0.0691371, 0.0916454, 0.146687, 0.285248, 0.606914, 1.33307", \
            "0.0687272, 0.0755422, 0.089308, 0.115872, 0.166372, 0.290843, 0.606914, 1.33307", \
            "0.0959537, 0.104248, 0.120761, 0.152118, 0.210295, 0.322752, 0.611593, 1.33307", \
            "0.138807, 0.149312, 0.169911, 0.207984, 0.276637, 0.400906, 0.657234, 1.33403", \
            "0.206431, 0.220017, 0.246428, 0.29438, 0.37785, 0.524013, 0.787146, 1.38875" \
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
            "0.0522197, 0.0591785, 0.0745157, 0.108291, 0.183377, 0.35154, 0.730476, 1.58565", \
            "0.053315, 0.0603285, 0.0757596, 0.109657, 0.184852, 0.353087, 0.732061, 1.58725", \
            "0.0559144, 0.0629439, 0.0784274, 0.112432, 0.187759, 0.356098, 0.735133, 1.59036", \
            "0.0615768, 0.0685322, 0.0839225, 0.117877, 0.193242, 0.36166, 0.74076, 1.59601", \
            "0.0729374, 0.0798497, 0.0948414, 0.128418, 0.203489, 0.371784, 0.750856, 1.60612", \
            "0.0879341, 0.0964994, 0.114117, 0.148487, 0.222631, 0.390202, 0.768879, 1.62395", \
            "0.105931, 0.11636, 0.137992, 0.180259, 0.258304, 0.424003, 0.801285, 1.65558", \
            "0.128376, 0.140784, 0.166731, 0.218323, 0.31453, 0.486308, 0.860144, 1.71205", \
            "0.157831, 0.172568, 0.203315, 0.264735, 0.381871, 0.591039, 0.96785, 1.81387", \
            "0.197137, 0.214915, 0.251795, 0.324786, 0.464012, 0.719614, 1.1613, 1.99916" \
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
            "0.0581355, 0.0676548, 0.0891968, 0.137853, 0.247773, 0.495581, 1.05497, 2.31767", \
            "0.0581162, 0.0676435, 0.0891935, 0.137853, 0.247773, 0.495582, 1.05497, 2.31767", \
            "0.0580191, 0.0675932, 0.0891767, 0.137853, 0.247775, 0.495583, 1.05497, 2.31767", \
            "0.0584293, 0.0675849, 0.0889177, 0.137844, 0.247778, 0.495584, 1.05497, 2.31767", \
            "0.0647686, 0.0729874, 0.0922105, 0.138164, 0.247774, 0.495584, 1.05497, 2.31767", \
            "0.0792137, 0.0882363, 0.10555, 0.146963, 0.248915, 0.495584, 1.05497, 2.31767", \
            "0.0951935, 0.106576, 0.129664, 0.172446, 0.264805, 0.496459, 1.05497, 2.31767", \
            "0.118452, 0.132022, 0.159793, 0.213193, 0.309206, 0.519833, 1.05496, 2.31767", \
            "0.153261, 0.169251, 0.202028, 0.266046, 0.38393, 0.593136, 1.08133, 2.31767", \
            "0.206936, 0.226055, 0.264787, 0.340019, 0.481364, 0.732636, 1.19451, 2.33607" \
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
            "0.0339551, 0.0382409, 0.04764, 0.0683762, 0.114683, 0.218744, 0.453598, 0.983899", \
            "0.0362761, 0.040641, 0.0501785, 0.0710723, 0.117513, 0.221657, 0.456555, 0.986877", \
            "0.0399729, 0.0443966, 0.0540718, 0.0751692, 0.121795, 0.226067, 0.461035, 0.991391", \
            "0.045796, 0.0503384, 0.0600979, 0.0813634, 0.128218, 0.232668, 0.467744, 0.998155", \
            "0.0531502, 0.0585196, 0.0695569, 0.0915412, 0.138609, 0.243289, 0.478521, 1.00902", \
            "0.0621206, 0.0687762, 0.0820307, 0.107467, 0.156504, 0.261439, 0.496874, 1.02749", \
            "0.0718125, 0.0805323, 0.0975693, 0.128812, 0.185321, 0.293118, 0.528792, 1.05954", \
            "0.0807326, 0.0923803, 0.114913, 0.155397, 0.224721, 0.346551, 0.584665, 1.11555", \
            "0.0874939, 0.102825, 0.132482, 0.185566, 0.274825, 0.421907, 0.682109, 1.2136", \
            "0.091217, 0.110721, 0.148743, 0.217423, 0.333366, 0.52055, 0.827659, 1.38526" \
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
            "0.0201105, 0.0255826, 0.0379533, 0.0658668, 0.128913, 0.271146, 0.592486, 1.31824", \
            "0.0201225, 0.0255902, 0.0379573, 0.065869, 0.128914, 0.271146, 0.592486, 1.31824", \
            "0.0202026, 0.0256339, 0.0379763, 0.0658751, 0.128917, 0.271148, 0.592487, 1.31824", \
            "0.0215495, 0.0265815, 0.0383343, 0.065911, 0.128925, 0.271149, 0.592488, 1.31824", \
            "0.0264696, 0.0313113, 0.0418208, 0.0675008, 0.128965, 0.271151, 0.592489, 1.31824", \
            "0.0351846, 0.0402156, 0.0512264, 0.0750476, 0.132228, 0.271165, 0.592488, 1.31824", \
            "0.0505732, 0.0561147, 0.0678608, 0.0925029, 0.145633, 0.275818, 0.592488, 1.31824", \
            "0.0764264, 0.0827952, 0.096073, 0.122779, 0.177336, 0.296776, 0.597093, 1.31824", \
            "0.118606, 0.126007, 0.14156, 0.17237, 0.231752, 0.352121, 0.626634, 1.32064", \
            "0.183226, 0.192491, 0.211925, 0.24978, 0.319515, 0.449447, 0.716567, 1.35741" \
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
            "0.065167, 0.0720956, 0.0874083, 0.121204, 0.196391, 0.364729, 0.74387, 1.59923", \
            "0.0671903, 0.0741533, 0.0895202, 0.123381, 0.198623, 0.366998, 0.74616, 1.60153", \
            "0.0704664, 0.0774665, 0.0929016, 0.12686, 0.202201, 0.370652, 0.749865, 1.60526", \
            "0.0755627, 0.0825794, 0.0980605, 0.132114, 0.20758, 0.376142, 0.755431, 1.61087", \
            "0.0839425, 0.0909473, 0.106383, 0.140452, 0.216014, 0.384701, 0.764088, 1.6196", \
            "0.0937924, 0.102082, 0.119562, 0.154914, 0.230367, 0.399069, 0.778518, 1.63407", \
            "0.106019, 0.115579, 0.135717, 0.176455, 0.256273, 0.424521, 0.803714, 1.65916", \
            "0.123029, 0.13407, 0.157272, 0.204138, 0.295562, 0.470787, 0.848784, 1.70343", \
            "0.14618, 0.159254, 0.186547, 0.241047, 0.346417, 0.545847, 0.930307, 1.78249", \
            "0.175339, 0.191242, 0.224269, 0.289434, 0.412901, 0.643179, 1.07228, 1.92477" \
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
            "0.0581739, 0.0676804, 0.0892073, 0.137855, 0.247773, 0.495581, 1.05497, 2.31767", \
            "0.058179, 0.067683, 0.0892081, 0.137855, 0.247773, 0.495582, 1.05497, 2.31767", \
            "0.0581982, 0.0676977, 0.0892166, 0.137859, 0.247774, 0.495583, 1.05497, 2.31767", \
            "0.0583719, 0.0678017, 0.089256, 0.137864, 0.247777, 0.495585, 1.05497, 2.31767", \
            "0.0625665, 0.0712531, 0.0913463, 0.138148, 0.247778, 0.495585, 1.05497, 2.31767", \
            "0.0747615, 0.0827709, 0.100788, 0.144418, 0.248998, 0.495584, 1.05497, 2.31767", \
            "0.0931278, 0.10212, 0.121672, 0.163191, 0.260223, 0.496904, 1.05497, 2.31767", \
            "0.118863, 0.129064, 0.151094, 0.197285, 0.292408, 0.513668, 1.05524, 2.31767", \
            "0.15545, 0.167139, 0.192272, 0.244637, 0.350688, 0.565022, 1.07578, 2.31767", \
            "0.210042, 0.22372, 0.252805, 0.312549, 0.43241, 0.668469, 1.15318, 2.33494" \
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
            "0.0453135, 0.0498236, 0.0596465, 0.0809836, 0.127918, 0.232481, 0.467667, 0.998162", \
            "0.0476651, 0.0521907, 0.0620374, 0.0834014, 0.130358, 0.234934, 0.470128, 1.00062", \
            "0.0515465, 0.0560997, 0.0659918, 0.0874128, 0.13442, 0.23903, 0.474242, 1.00475", \
            "0.0577204, 0.0622872, 0.0722211, 0.0937248, 0.14082, 0.245494, 0.480743, 1.01127", \
            "0.0674628, 0.072336, 0.0825889, 0.104147, 0.151359, 0.256136, 0.491448, 1.02201", \
            "0.0804465, 0.0860785, 0.0978297, 0.121576, 0.169509, 0.27443, 0.509838, 1.04044", \
            "0.0966122, 0.103629, 0.118001, 0.146054, 0.19985, 0.306364, 0.541889, 1.07254", \
            "0.115194, 0.124261, 0.142739, 0.178096, 0.242505, 0.360979, 0.598016, 1.12867", \
            "0.136264, 0.147908, 0.171714, 0.217231, 0.298647, 0.439565, 0.696159, 1.22698", \
            "0.161431, 0.176016, 0.206029, 0.263944, 0.368091, 0.544765, 0.844887, 1.39919" \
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
            "0.0337614, 0.0392919, 0.0517304, 0.079696, 0.142822, 0.285249, 0.606911, 1.33307", \
            "0.0337537, 0.0392867, 0.0517299, 0.079697, 0.142823, 0.28525, 0.606911, 1.33307", \
            "0.0337238, 0.03927, 0.0517261, 0.0797019, 0.142826, 0.285251, 0.606912, 1.33307", \
            "0.0340769, 0.039477, 0.0517513, 0.0797006, 0.142831, 0.285255, 0.606913, 1.33307", \
            "0.0373991, 0.0423443, 0.0538764, 0.0805909, 0.142834, 0.285255, 0.606913, 1.33307", \
            "0.0459448, 0.0509848, 0.0620403, 0.0864531, 0.145336, 0.28526, 0.606914, 1.33307", \
            "0.0613403, 0.0667113, 0.0782885, 0.103068, 0.157104, 0.289267, 0.606914, 1.33307", \
            "0.0874325, 0.0935327, 0.106408, 0.132866, 0.187813, 0.308866, 0.611097, 1.33307", \
            "0.129681, 0.136998, 0.152167, 0.182305, 0.241463, 0.362703, 0.639563, 1.33527", \
            "0.194887, 0.204326, 0.223553, 0.260443, 0.328857, 0.458779, 0.727387, 1.37122" \
          );
        }
      }
    }
  }
}
