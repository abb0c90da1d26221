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
      capacitance : 0.00212904;
      rise_capacitance : 0.00212886;
      fall_capacitance : 0.00212922;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : input;
      capacitance : 0.00208427;
      rise_capacitance : 0.00210822;
      fall_capacitance : 0.00206031;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("C") {
      direction : input;
      capacitance : 0.00206914;
      rise_capacitance : 0.00208058;
      fall_capacitance : 0.00205769;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "!(A&(B|C))";
      max_capacitance : 0.0836423;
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
            "0.0204554, 0.0243305, 0.032732, 0.050977, 0.0913545, 0.181807, 0.38575, 0.846162", \
            "0.0230603, 0.0268887, 0.035302, 0.0536578, 0.0941739, 0.184718, 0.388743, 0.849164", \
            "0.0280458, 0.0317503, 0.0400484, 0.0584146, 0.0990585, 0.189738, 0.393817, 0.854303", \
            "0.0356354, 0.0402581, 0.0488386, 0.0670193, 0.107675, 0.198482, 0.402669, 0.863197", \
            "0.0448709, 0.0510681, 0.0626807, 0.0826373, 0.12305, 0.213857, 0.418141, 0.878763", \
            "0.0560759, 0.064364, 0.0799852, 0.106869, 0.150556, 0.241016, 0.445251, 0.905917", \
            "0.0697171, 0.0804749, 0.101162, 0.137314, 0.19539, 0.289219, 0.492963, 0.953433", \
            "0.0870139, 0.100532, 0.126998, 0.174662, 0.252866, 0.372515, 0.57714, 1.03685", \
            "0.10965, 0.126399, 0.15949, 0.220341, 0.323712, 0.485096, 0.726035, 1.18368", \
            "0.140113, 0.160604, 0.201547, 0.277705, 0.410259, 0.625042, 0.949949, 1.44272" \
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
            "0.028655, 0.0345967, 0.0475901, 0.0754377, 0.135667, 0.269434, 0.571707, 1.25402", \
            "0.0286562, 0.0345957, 0.0475921, 0.0754373, 0.135656, 0.269497, 0.571665, 1.25433", \
            "0.0303101, 0.0354465, 0.0476015, 0.0754402, 0.13566, 0.269428, 0.571662, 1.25403", \
            "0.0361514, 0.0402565, 0.0505732, 0.0758305, 0.135673, 0.269521, 0.571656, 1.25424", \
            "0.0505634, 0.0525314, 0.06009, 0.0813077, 0.136104, 0.269454, 0.571677, 1.25404", \
            "0.0701724, 0.0736498, 0.081354, 0.097881, 0.144457, 0.269596, 0.571678, 1.25403", \
            "0.0972091, 0.101822, 0.111907, 0.131933, 0.17112, 0.279884, 0.571722, 1.25432", \
            "0.134423, 0.140413, 0.153842, 0.180667, 0.22824, 0.320375, 0.58039, 1.25429", \
            "0.187546, 0.194768, 0.211789, 0.247632, 0.312195, 0.416982, 0.636672, 1.25761", \
            "0.266951, 0.275056, 0.295146, 0.340376, 0.427363, 0.569515, 0.791196, 1.3261" \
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
            "0.0291017, 0.0330918, 0.0416608, 0.0599755, 0.0998539, 0.188274, 0.386802, 0.834338", \
            "0.0314178, 0.0354222, 0.0440204, 0.062404, 0.102354, 0.190826, 0.389385, 0.836938", \
            "0.0357021, 0.0396904, 0.0483008, 0.0667416, 0.106775, 0.195323, 0.393929, 0.841506", \
            "0.0439243, 0.0476242, 0.0560411, 0.0744651, 0.114576, 0.203215, 0.401884, 0.849506", \
            "0.0556265, 0.0604221, 0.0699772, 0.088305, 0.128365, 0.217064, 0.415815, 0.863471", \
            "0.0694508, 0.0756869, 0.0881649, 0.111413, 0.152844, 0.241439, 0.44019, 0.887882", \
            "0.0850418, 0.0931374, 0.109435, 0.139937, 0.193079, 0.284457, 0.48296, 0.930554", \
            "0.101811, 0.11217, 0.133199, 0.173001, 0.24286, 0.357662, 0.558257, 1.00537", \
            "0.118291, 0.13151, 0.158386, 0.20964, 0.300743, 0.451709, 0.690791, 1.13678", \
            "0.131159, 0.147915, 0.182183, 0.247711, 0.365059, 0.562272, 0.876445, 1.36826" \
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
            "0.0251935, 0.0297538, 0.0399915, 0.0629543, 0.114884, 0.232146, 0.497179, 1.09568", \
            "0.0250703, 0.0296828, 0.0399631, 0.0629653, 0.114869, 0.232154, 0.497077, 1.0958", \
            "0.0245832, 0.029218, 0.0398142, 0.0629485, 0.114882, 0.232136, 0.497221, 1.0957", \
            "0.02648, 0.0305857, 0.0401621, 0.0627009, 0.114859, 0.232172, 0.497232, 1.09569", \
            "0.0333038, 0.0375108, 0.0456138, 0.0654658, 0.114856, 0.232153, 0.497062, 1.0958", \
            "0.0436434, 0.0487659, 0.0588363, 0.0777318, 0.120723, 0.232148, 0.497102, 1.0958", \
            "0.0591808, 0.0657047, 0.0784308, 0.101697, 0.143276, 0.240924, 0.497233, 1.09577", \
            "0.0819089, 0.0903357, 0.10678, 0.136382, 0.187549, 0.277775, 0.506375, 1.09572", \
            "0.116477, 0.127243, 0.148288, 0.186361, 0.251582, 0.359385, 0.560387, 1.10096", \
            "0.17018, 0.184415, 0.211469, 0.260075, 0.343139, 0.479772, 0.703181, 1.1719" \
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
            "0.0581779, 0.065956, 0.0831388, 0.121064, 0.205525, 0.394823, 0.821483, 1.78439", \
            "0.059683, 0.0675331, 0.0848316, 0.122912, 0.207511, 0.396906, 0.823642, 1.78656", \
            "0.0630225, 0.0709054, 0.0882902, 0.12653, 0.211319, 0.40087, 0.827686, 1.79073", \
            "0.0699365, 0.077764, 0.0951067, 0.133391, 0.218334, 0.408061, 0.834981, 1.79815", \
            "0.0834369, 0.0910847, 0.108198, 0.146242, 0.231112, 0.420929, 0.848011, 1.81124", \
            "0.105594, 0.114523, 0.132687, 0.170059, 0.254334, 0.443887, 0.870968, 1.83421", \
            "0.133278, 0.14478, 0.168095, 0.212439, 0.296574, 0.484998, 0.911473, 1.8746", \
            "0.16783, 0.18239, 0.212243, 0.269414, 0.371074, 0.558948, 0.98354, 1.94564", \
            "0.21266, 0.230595, 0.267786, 0.340337, 0.471405, 0.691566, 1.11224, 2.07121", \
            "0.274477, 0.296162, 0.341299, 0.430606, 0.596366, 0.880446, 1.34304, 2.29472" \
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
            "0.0586515, 0.069122, 0.0927271, 0.145809, 0.265623, 0.535398, 1.14454, 2.51832", \
            "0.0586406, 0.0691241, 0.0926926, 0.145809, 0.26561, 0.535481, 1.14409, 2.5187", \
            "0.0585925, 0.0690815, 0.0927082, 0.145824, 0.265454, 0.535221, 1.14415, 2.5195", \
            "0.0582874, 0.0688282, 0.0926457, 0.145803, 0.265493, 0.535488, 1.14454, 2.51959", \
            "0.0622688, 0.071673, 0.0935864, 0.145705, 0.265526, 0.535489, 1.14422, 2.51836", \
            "0.0762565, 0.0843443, 0.103604, 0.150231, 0.265441, 0.535453, 1.14398, 2.51969", \
            "0.0958127, 0.10699, 0.129468, 0.171433, 0.274068, 0.535477, 1.14458, 2.51865", \
            "0.123288, 0.137494, 0.165559, 0.217238, 0.311675, 0.546602, 1.14402, 2.51845", \
            "0.160522, 0.178624, 0.214618, 0.280749, 0.394169, 0.605564, 1.15262, 2.519", \
            "0.212655, 0.235231, 0.280495, 0.365093, 0.511331, 0.750073, 1.23471, 2.52053" \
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
            "0.0290573, 0.0326298, 0.0405016, 0.0579299, 0.0969369, 0.184679, 0.382755, 0.830021", \
            "0.0316768, 0.0353235, 0.0433007, 0.0608349, 0.0999257, 0.18772, 0.385813, 0.833137", \
            "0.0358955, 0.0396049, 0.0476987, 0.0653792, 0.104598, 0.192474, 0.390595, 0.837912", \
            "0.0423834, 0.0463499, 0.0545986, 0.0724428, 0.111828, 0.199822, 0.398043, 0.845382", \
            "0.0507751, 0.0555572, 0.0652029, 0.0841342, 0.123765, 0.211963, 0.410291, 0.857683", \
            "0.0606859, 0.0669124, 0.0791161, 0.101794, 0.144177, 0.232731, 0.431318, 0.878865", \
            "0.0708148, 0.079201, 0.0955043, 0.124859, 0.175716, 0.268634, 0.467731, 0.915535", \
            "0.078967, 0.0904141, 0.112502, 0.151853, 0.21756, 0.326892, 0.53083, 0.979343", \
            "0.0808622, 0.0966563, 0.126847, 0.180019, 0.267685, 0.40677, 0.638027, 1.09002", \
            "0.0697404, 0.0913058, 0.132383, 0.204312, 0.321853, 0.505874, 0.792739, 1.28158" \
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
            "0.0161171, 0.0206218, 0.0308199, 0.053831, 0.105813, 0.22309, 0.488015, 1.08636", \
            "0.0161229, 0.0206222, 0.0308205, 0.0538353, 0.105797, 0.223091, 0.487991, 1.08636", \
            "0.0162117, 0.0206667, 0.0308328, 0.0538221, 0.105821, 0.223079, 0.487921, 1.08634", \
            "0.0177005, 0.0217648, 0.0313556, 0.0538768, 0.10581, 0.223086, 0.488012, 1.08636", \
            "0.0222976, 0.0262975, 0.0350436, 0.0557923, 0.105954, 0.223094, 0.488004, 1.08602", \
            "0.0304729, 0.0348243, 0.044104, 0.0638862, 0.109796, 0.223169, 0.488034, 1.08635", \
            "0.0436818, 0.0489163, 0.0595798, 0.0807427, 0.12457, 0.228993, 0.488032, 1.08611", \
            "0.064763, 0.0711289, 0.0840049, 0.108704, 0.155764, 0.252624, 0.494531, 1.08638", \
            "0.0992919, 0.10686, 0.122377, 0.152034, 0.206299, 0.308702, 0.528434, 1.0906", \
            "0.155981, 0.164631, 0.183075, 0.218985, 0.284436, 0.401428, 0.623793, 1.13492" \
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
            "0.0727375, 0.0804663, 0.0975689, 0.135416, 0.219818, 0.409086, 0.83575, 1.79876", \
            "0.0752435, 0.0830146, 0.100188, 0.13813, 0.222612, 0.411932, 0.83865, 1.80162", \
            "0.0797818, 0.0875839, 0.104828, 0.142882, 0.227494, 0.416929, 0.843666, 1.80662", \
            "0.0873675, 0.0951645, 0.112428, 0.150558, 0.235308, 0.424872, 0.851716, 1.8148", \
            "0.0999172, 0.107688, 0.124922, 0.163052, 0.247896, 0.437609, 0.864587, 1.82774", \
            "0.119456, 0.128069, 0.146116, 0.184256, 0.269147, 0.459025, 0.886184, 1.84946", \
            "0.144994, 0.155283, 0.176731, 0.219808, 0.305952, 0.496025, 0.923434, 1.88687", \
            "0.178004, 0.190971, 0.217597, 0.269602, 0.368066, 0.560683, 0.988401, 1.95206", \
            "0.222113, 0.238513, 0.272198, 0.337203, 0.456341, 0.672478, 1.10212, 2.06614", \
            "0.285548, 0.305792, 0.347581, 0.428914, 0.577174, 0.836738, 1.30107, 2.26566" \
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
            "0.0586876, 0.069146, 0.0927154, 0.145839, 0.265512, 0.535473, 1.14403, 2.51916", \
            "0.0586966, 0.0691439, 0.0927067, 0.145839, 0.265517, 0.5354, 1.14438, 2.51966", \
            "0.0586932, 0.0691488, 0.0926758, 0.145842, 0.265495, 0.53545, 1.1443, 2.51888", \
            "0.0587098, 0.0691663, 0.092681, 0.145814, 0.265603, 0.535382, 1.14421, 2.51947", \
            "0.0600765, 0.0700518, 0.0929156, 0.14582, 0.265531, 0.535432, 1.14444, 2.51967", \
            "0.0677403, 0.0768695, 0.0982221, 0.148139, 0.265535, 0.535455, 1.1445, 2.51966", \
            "0.0845963, 0.0941205, 0.114903, 0.160189, 0.270713, 0.535295, 1.14435, 2.51892", \
            "0.11196, 0.122619, 0.145158, 0.192169, 0.293188, 0.542608, 1.14404, 2.51888", \
            "0.151047, 0.163704, 0.19031, 0.243856, 0.349915, 0.578386, 1.15023, 2.51862", \
            "0.202064, 0.21792, 0.251167, 0.316276, 0.439461, 0.674304, 1.20096, 2.52155" \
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
            "0.0370036, 0.0408873, 0.0492916, 0.0674356, 0.107172, 0.195504, 0.393989, 0.841501", \
            "0.039646, 0.0435387, 0.0519551, 0.0701145, 0.109863, 0.198202, 0.396691, 0.84421", \
            "0.0440179, 0.0479266, 0.0563707, 0.0745617, 0.114337, 0.202697, 0.401194, 0.848715", \
            "0.0511112, 0.054998, 0.0634399, 0.0816833, 0.121517, 0.209924, 0.408447, 0.855977", \
            "0.0619461, 0.0662329, 0.0751937, 0.0936151, 0.133558, 0.22205, 0.420626, 0.868183", \
            "0.0763056, 0.0814877, 0.0920777, 0.112978, 0.154229, 0.242956, 0.441669, 0.889308", \
            "0.093275, 0.10003, 0.113677, 0.139636, 0.187477, 0.279096, 0.478192, 0.926019", \
            "0.110907, 0.119931, 0.138149, 0.172435, 0.232957, 0.338625, 0.541546, 0.989938", \
            "0.126034, 0.138183, 0.162666, 0.208648, 0.28888, 0.421706, 0.649337, 1.10088", \
            "0.133629, 0.149862, 0.182645, 0.244167, 0.351251, 0.52634, 0.806537, 1.29244" \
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
            "0.0251509, 0.029724, 0.0399754, 0.0629697, 0.114878, 0.232098, 0.497167, 1.09579", \
            "0.0251303, 0.0297131, 0.0399667, 0.0629643, 0.114891, 0.232155, 0.497198, 1.0958", \
            "0.0250554, 0.0296538, 0.0399434, 0.0629639, 0.114889, 0.232147, 0.49708, 1.09571", \
            "0.0255228, 0.029962, 0.0400049, 0.0629317, 0.11488, 0.232155, 0.497157, 1.0957", \
            "0.0290889, 0.0331223, 0.0423557, 0.0640818, 0.114893, 0.23212, 0.497221, 1.09574", \
            "0.0369543, 0.0412158, 0.0504701, 0.0704779, 0.117938, 0.23219, 0.497094, 1.0957", \
            "0.0504431, 0.0553209, 0.0656223, 0.0866939, 0.130866, 0.237298, 0.497235, 1.09578", \
            "0.0714441, 0.0775338, 0.0899348, 0.114266, 0.161306, 0.259304, 0.50306, 1.09553", \
            "0.103961, 0.111612, 0.1272, 0.156988, 0.211572, 0.314178, 0.535778, 1.10014", \
            "0.154537, 0.164338, 0.184163, 0.221623, 0.288511, 0.406053, 0.629624, 1.14299" \
          );
        }
      }
    }
  }
}
