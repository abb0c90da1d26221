/* Written by Crell from its own ngspice runs; header from the kit's Liberty. */
library ("crell_nand2__tt_025C_1v80") {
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
  lu_table_template ("crell_delay_template_10x9_260fF") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
    );
    index_2 ( \
      "0.0005, 0.001093, 0.002388, 0.005218, 0.0114, 0.02492, 0.05445, 0.119, 0.26" \
    );
  }
  cell ("crell_nand2") {
    area : 2.409;
    cell_leakage_power : 1.34554;
    leakage_power () {
      value : 9.06299e-06;
      when : "!A&!B";
    }
    leakage_power () {
      value : 8.08437e-05;
      when : "!A&B";
    }
    leakage_power () {
      value : 6.35719e-05;
      when : "A&!B";
    }
    leakage_power () {
      value : 5.382;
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
      capacitance : 0.00215883;
      rise_capacitance : 0.00215866;
      fall_capacitance : 0.00215901;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : input;
      capacitance : 0.00211588;
      rise_capacitance : 0.00214016;
      fall_capacitance : 0.0020916;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "!(A&B)";
      max_capacitance : 0.18804;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("crell_delay_template_10x9_260fF") {
          index_1 ( \
            "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.001093, 0.002388, 0.005218, 0.0114, 0.02492, 0.05445, 0.119, 0.26" \
          );
          values ( \
            "0.0176711, 0.0208285, 0.0274326, 0.0413567, 0.0711205, 0.135704, 0.276427, 0.583849, 1.25533", \
            "0.0201666, 0.0232738, 0.0298814, 0.043881, 0.0737527, 0.13841, 0.279157, 0.586721, 1.25812", \
            "0.0248292, 0.0279097, 0.0344141, 0.0483944, 0.0783475, 0.143099, 0.283923, 0.591492, 1.26315", \
            "0.0303275, 0.0346994, 0.0426107, 0.056568, 0.0865011, 0.151323, 0.29228, 0.599891, 1.27141", \
            "0.0363595, 0.0422581, 0.0529523, 0.070841, 0.101065, 0.165829, 0.306776, 0.614484, 1.28596", \
            "0.0423046, 0.0501642, 0.0645377, 0.0887592, 0.126653, 0.191526, 0.33234, 0.639894, 1.3115", \
            "0.0475911, 0.0576458, 0.0764506, 0.108837, 0.160154, 0.237134, 0.377389, 0.684707, 1.35633", \
            "0.0511848, 0.0637674, 0.0875452, 0.129608, 0.19827, 0.302547, 0.457028, 0.76342, 1.43448", \
            "0.0506235, 0.0663604, 0.0960619, 0.149189, 0.23841, 0.378401, 0.58473, 0.902223, 1.57164", \
            "0.0411259, 0.0606143, 0.0977841, 0.164219, 0.277185, 0.460479, 0.738529, 1.14193, 1.81346" \
          );
        }
        rise_transition ("crell_delay_template_10x9_260fF") {
          index_1 ( \
            "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.001093, 0.002388, 0.005218, 0.0114, 0.02492, 0.05445, 0.119, 0.26" \
          );
          values ( \
            "0.015103, 0.0193396, 0.028597, 0.048837, 0.0930034, 0.189641, 0.400869, 0.862105, 1.87077", \
            "0.015161, 0.019339, 0.0285919, 0.048837, 0.093006, 0.189722, 0.400685, 0.862157, 1.87076", \
            "0.0176664, 0.0209839, 0.0290835, 0.0488284, 0.0930343, 0.189708, 0.400686, 0.862421, 1.86992", \
            "0.0243595, 0.0269726, 0.0333998, 0.0503685, 0.0930286, 0.189697, 0.400755, 0.862123, 1.8706", \
            "0.033095, 0.0371748, 0.044645, 0.0584793, 0.0956483, 0.189724, 0.400652, 0.862109, 1.87077", \
            "0.0453473, 0.0509407, 0.0609609, 0.0778296, 0.109007, 0.192656, 0.40085, 0.862052, 1.86984", \
            "0.0620592, 0.0696243, 0.0834283, 0.106347, 0.142179, 0.212578, 0.40303, 0.862368, 1.87003", \
            "0.086306, 0.0958227, 0.113941, 0.14538, 0.194073, 0.267285, 0.429823, 0.862577, 1.87049", \
            "0.123504, 0.135064, 0.157593, 0.198465, 0.265151, 0.363668, 0.515971, 0.893818, 1.86971", \
            "0.183004, 0.19668, 0.223942, 0.274385, 0.361362, 0.497056, 0.692162, 1.02179, 1.89652" \
          );
        }
        cell_fall ("crell_delay_template_10x9_260fF") {
          index_1 ( \
            "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.001093, 0.002388, 0.005218, 0.0114, 0.02492, 0.05445, 0.119, 0.26" \
          );
          values ( \
            "0.022093, 0.0257644, 0.033547, 0.0500986, 0.0857118, 0.163157, 0.33205, 0.701085, 1.50715", \
            "0.0242413, 0.0279463, 0.0358133, 0.0525008, 0.0882433, 0.165783, 0.334729, 0.70379, 1.50985", \
            "0.0285076, 0.0321812, 0.0400641, 0.0568544, 0.092747, 0.170403, 0.339423, 0.708522, 1.51468", \
            "0.0355292, 0.0398914, 0.0480029, 0.064756, 0.100747, 0.178547, 0.347665, 0.716854, 1.52295", \
            "0.0441567, 0.0498981, 0.0605957, 0.0791476, 0.11502, 0.192898, 0.362111, 0.73139, 1.53753", \
            "0.054955, 0.0623857, 0.0763426, 0.10072, 0.140611, 0.21825, 0.38749, 0.756774, 1.56293", \
            "0.0688651, 0.0783383, 0.0962767, 0.127867, 0.179952, 0.263291, 0.432097, 0.801249, 1.60745", \
            "0.0871456, 0.0992203, 0.122031, 0.162456, 0.229827, 0.337023, 0.510898, 0.879352, 1.68524", \
            "0.111564, 0.126887, 0.155883, 0.207295, 0.29347, 0.432382, 0.647424, 1.01688, 1.82167", \
            "0.145169, 0.16442, 0.201061, 0.26625, 0.375806, 0.553359, 0.832823, 1.26011, 2.06134" \
          );
        }
        fall_transition ("crell_delay_template_10x9_260fF") {
          index_1 ( \
            "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.001093, 0.002388, 0.005218, 0.0114, 0.02492, 0.05445, 0.119, 0.26" \
          );
          values ( \
            "0.0167411, 0.0212724, 0.0311538, 0.0527196, 0.09979, 0.202643, 0.427358, 0.918533, 1.99156", \
            "0.0167112, 0.0212566, 0.0311516, 0.0527194, 0.0997906, 0.202704, 0.427366, 0.918593, 1.99155", \
            "0.0173633, 0.0214991, 0.0311068, 0.0527183, 0.0997932, 0.202659, 0.427368, 0.918529, 1.99208", \
            "0.0215182, 0.0248974, 0.0330316, 0.0529324, 0.0997944, 0.202684, 0.427326, 0.918666, 1.99147", \
            "0.0281772, 0.0325434, 0.0407284, 0.0575226, 0.100331, 0.202725, 0.427327, 0.918877, 1.99167", \
            "0.038027, 0.0434005, 0.05357, 0.0717609, 0.10828, 0.203126, 0.427439, 0.918584, 1.99138", \
            "0.0529268, 0.059569, 0.0721581, 0.094562, 0.132779, 0.214595, 0.427417, 0.918618, 1.99164", \
            "0.0759839, 0.0842516, 0.099763, 0.127452, 0.174736, 0.254282, 0.441271, 0.918648, 1.99163", \
            "0.112031, 0.122399, 0.141888, 0.17615, 0.234777, 0.332085, 0.501014, 0.930578, 1.99203", \
            "0.16965, 0.182519, 0.207022, 0.250217, 0.32273, 0.443523, 0.640252, 1.0148, 1.99641" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("crell_delay_template_10x9_260fF") {
          index_1 ( \
            "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.001093, 0.002388, 0.005218, 0.0114, 0.02492, 0.05445, 0.119, 0.26" \
          );
          values ( \
            "0.0242846, 0.0273853, 0.0339451, 0.047862, 0.0776932, 0.142373, 0.283189, 0.59068, 1.26222", \
            "0.0267343, 0.0298578, 0.0364547, 0.0504253, 0.0803072, 0.145023, 0.285849, 0.593367, 1.26485", \
            "0.0313218, 0.0344302, 0.0410334, 0.0550357, 0.0849692, 0.149732, 0.290593, 0.598117, 1.26963", \
            "0.0393505, 0.0427861, 0.0493707, 0.0633113, 0.0932391, 0.158027, 0.298927, 0.606469, 1.27794", \
            "0.0491868, 0.0537694, 0.0625355, 0.0781581, 0.107947, 0.172656, 0.313547, 0.621062, 1.29249", \
            "0.0601894, 0.0663285, 0.0781255, 0.0991731, 0.134029, 0.19851, 0.339218, 0.646654, 1.31813", \
            "0.0715905, 0.079645, 0.0952855, 0.123581, 0.170647, 0.244216, 0.384415, 0.691538, 1.3628", \
            "0.0826186, 0.0928294, 0.112935, 0.150053, 0.213222, 0.312472, 0.464202, 0.77041, 1.44111", \
            "0.0919557, 0.104684, 0.129843, 0.176981, 0.259479, 0.392858, 0.593737, 0.909401, 1.57854", \
            "0.0965986, 0.112412, 0.143697, 0.202439, 0.306761, 0.481363, 0.752103, 1.14984, 1.82058" \
          );
        }
        rise_transition ("crell_delay_template_10x9_260fF") {
          index_1 ( \
            "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.001093, 0.002388, 0.005218, 0.0114, 0.02492, 0.05445, 0.119, 0.26" \
          );
          values ( \
            "0.0212225, 0.0254311, 0.0346423, 0.0548547, 0.099069, 0.195739, 0.407001, 0.868676, 1.87636", \
            "0.0211838, 0.0254069, 0.0346461, 0.0548505, 0.0990695, 0.195737, 0.406907, 0.868621, 1.87618", \
            "0.0218565, 0.025762, 0.0346088, 0.0548466, 0.0990696, 0.195801, 0.407018, 0.868668, 1.8768", \
            "0.0263236, 0.0295857, 0.03725, 0.0555623, 0.0990459, 0.195807, 0.407075, 0.868617, 1.87583", \
            "0.0358161, 0.0395913, 0.046482, 0.0619279, 0.100838, 0.195826, 0.406913, 0.868535, 1.87579", \
            "0.0488878, 0.053966, 0.0633476, 0.0797295, 0.112479, 0.198152, 0.406969, 0.868674, 1.87668", \
            "0.0666179, 0.0736536, 0.0865997, 0.108539, 0.143905, 0.216794, 0.408694, 0.868547, 1.87598", \
            "0.0904344, 0.0999219, 0.117701, 0.148193, 0.195977, 0.269271, 0.43468, 0.868814, 1.87606", \
            "0.123868, 0.136195, 0.159548, 0.200899, 0.267249, 0.365407, 0.517975, 0.898576, 1.87611", \
            "0.173829, 0.189369, 0.21942, 0.272679, 0.361877, 0.497873, 0.693219, 1.02353, 1.90093" \
          );
        }
        cell_fall ("crell_delay_template_10x9_260fF") {
          index_1 ( \
            "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.001093, 0.002388, 0.005218, 0.0114, 0.02492, 0.05445, 0.119, 0.26" \
          );
          values ( \
            "0.0282979, 0.0319145, 0.0396116, 0.0560805, 0.0916262, 0.169036, 0.337909, 0.706946, 1.51302", \
            "0.0307547, 0.0344195, 0.0422121, 0.0588004, 0.0944606, 0.171937, 0.340847, 0.709912, 1.51596", \
            "0.0348975, 0.0385836, 0.0464379, 0.0631509, 0.0989494, 0.176542, 0.345519, 0.714624, 1.52074", \
            "0.0416245, 0.0455585, 0.0534823, 0.0702734, 0.106232, 0.183973, 0.353048, 0.722188, 1.52833", \
            "0.0508382, 0.0555293, 0.0647775, 0.0825756, 0.118681, 0.196618, 0.365857, 0.735065, 1.54123", \
            "0.0626933, 0.0687733, 0.0803805, 0.101573, 0.140363, 0.218584, 0.388047, 0.757439, 1.5637", \
            "0.0771514, 0.085268, 0.100591, 0.127714, 0.174083, 0.25679, 0.426705, 0.796382, 1.60275", \
            "0.0946791, 0.105584, 0.125999, 0.161732, 0.220908, 0.318543, 0.493953, 0.864227, 1.6709", \
            "0.116741, 0.131193, 0.158207, 0.205293, 0.282624, 0.405693, 0.607127, 0.982168, 1.78966", \
            "0.147334, 0.165838, 0.200669, 0.261855, 0.362687, 0.522218, 0.771494, 1.18617, 1.99627" \
          );
        }
        fall_transition ("crell_delay_template_10x9_260fF") {
          index_1 ( \
            "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.001093, 0.002388, 0.005218, 0.0114, 0.02492, 0.05445, 0.119, 0.26" \
          );
          values ( \
            "0.0167673, 0.0212855, 0.0311543, 0.0527212, 0.0997894, 0.202665, 0.427376, 0.918625, 1.99181", \
            "0.0167785, 0.0212825, 0.0311549, 0.0527186, 0.0997997, 0.202712, 0.427509, 0.918877, 1.9922", \
            "0.0169752, 0.0213755, 0.0311698, 0.0527196, 0.0997934, 0.202714, 0.427485, 0.918768, 1.99219", \
            "0.0191089, 0.0230239, 0.0320792, 0.0528223, 0.099793, 0.202696, 0.427477, 0.918658, 1.99175", \
            "0.024245, 0.0281622, 0.036432, 0.0553071, 0.100181, 0.202649, 0.427488, 0.918649, 1.99215", \
            "0.0328708, 0.0371295, 0.045903, 0.0640562, 0.104728, 0.203155, 0.427398, 0.918553, 1.99217", \
            "0.0467387, 0.0516054, 0.0614777, 0.0809187, 0.120186, 0.209962, 0.427577, 0.918613, 1.99158", \
            "0.0689011, 0.074627, 0.0860423, 0.108207, 0.150389, 0.234947, 0.436292, 0.918882, 1.99174", \
            "0.103709, 0.110498, 0.124225, 0.150492, 0.198695, 0.28888, 0.473231, 0.927024, 1.99203", \
            "0.15665, 0.165011, 0.182176, 0.214857, 0.272979, 0.375772, 0.567681, 0.978634, 1.99662" \
          );
        }
      }
    }
  }
}
