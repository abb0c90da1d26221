/* Written by Crell from its own ngspice runs; header from the kit's Liberty. */
library ("crell_nand2__tt_125C_1v80") {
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
  cell ("crell_nand2") {
    area : 2.409;
    cell_leakage_power : 80.6888;
    leakage_power () {
      value : 0.0304597;
      when : "!A&!B";
    }
    leakage_power () {
      value : 0.0391319;
      when : "!A&B";
    }
    leakage_power () {
      value : 0.0680334;
      when : "A&!B";
    }
    leakage_power () {
      value : 322.617;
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
      capacitance : 0.00223315;
      rise_capacitance : 0.00223386;
      fall_capacitance : 0.00223243;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : input;
      capacitance : 0.00219125;
      rise_capacitance : 0.00221108;
      fall_capacitance : 0.00217141;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "!(A&B)";
      max_capacitance : 0.15;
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
            "0.0166343, 0.0197192, 0.0264301, 0.041073, 0.0735839, 0.146493, 0.310956, 0.682284", \
            "0.0188067, 0.0218444, 0.0285401, 0.0432267, 0.0758142, 0.148774, 0.313284, 0.68461", \
            "0.0223905, 0.025852, 0.032435, 0.047084, 0.0797079, 0.152728, 0.317261, 0.688576", \
            "0.0255672, 0.0302203, 0.0389065, 0.0540707, 0.0866109, 0.159643, 0.324206, 0.695603", \
            "0.0279031, 0.033974, 0.0454733, 0.0653895, 0.0989935, 0.171864, 0.336379, 0.707737", \
            "0.028641, 0.0362473, 0.0509761, 0.0772297, 0.120044, 0.193623, 0.35781, 0.729051", \
            "0.026134, 0.0356253, 0.0539969, 0.0874214, 0.143911, 0.232223, 0.395811, 0.766433", \
            "0.0168717, 0.0287558, 0.0517622, 0.0935519, 0.165742, 0.28263, 0.463338, 0.83266", \
            "-0.00573041, 0.00923676, 0.0382399, 0.0906211, 0.181093, 0.33193, 0.568574, 0.949982", \
            "-0.0530397, -0.0343661, 0.00204505, 0.0681834, 0.181656, 0.371345, 0.680169, 1.15367" \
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
            "0.0149734, 0.0192598, 0.0290086, 0.0509842, 0.100669, 0.212706, 0.466008, 1.03806", \
            "0.0153359, 0.0192754, 0.029011, 0.0509874, 0.10066, 0.212748, 0.466053, 1.03813", \
            "0.0185566, 0.0217553, 0.0300228, 0.050988, 0.100671, 0.212705, 0.466006, 1.03814", \
            "0.0255467, 0.0289163, 0.0354027, 0.0534108, 0.100662, 0.212775, 0.465678, 1.03755", \
            "0.0337702, 0.0384795, 0.0473429, 0.0629789, 0.104391, 0.212757, 0.466036, 1.03792", \
            "0.0452917, 0.0513956, 0.0630822, 0.0834457, 0.119829, 0.216739, 0.466084, 1.03784", \
            "0.0625497, 0.0699832, 0.0847039, 0.111454, 0.155302, 0.23967, 0.468402, 1.03808", \
            "0.089214, 0.0983264, 0.116293, 0.149797, 0.207542, 0.298349, 0.498382, 1.03817", \
            "0.131084, 0.142348, 0.164573, 0.205641, 0.278429, 0.398171, 0.589731, 1.06985", \
            "0.198085, 0.211887, 0.23949, 0.290502, 0.380118, 0.532913, 0.776153, 1.20353" \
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
            "0.0260638, 0.0306696, 0.040795, 0.063052, 0.112583, 0.223734, 0.474467, 1.04067", \
            "0.0278771, 0.0325214, 0.0427441, 0.065166, 0.114864, 0.226135, 0.476957, 1.0431", \
            "0.0317552, 0.0363479, 0.0465694, 0.0690981, 0.118975, 0.230396, 0.481311, 1.04755", \
            "0.0389906, 0.0439918, 0.0539811, 0.0764139, 0.126377, 0.237955, 0.488984, 1.05529", \
            "0.0485369, 0.0548711, 0.0672163, 0.0900566, 0.139776, 0.251353, 0.502477, 1.06881", \
            "0.0618861, 0.0697383, 0.085145, 0.113485, 0.164187, 0.275286, 0.52626, 1.09259", \
            "0.0810793, 0.0908854, 0.110101, 0.145288, 0.206924, 0.318274, 0.568383, 1.13439", \
            "0.109582, 0.121808, 0.145686, 0.189446, 0.266135, 0.395575, 0.643522, 1.20808", \
            "0.153029, 0.168185, 0.197892, 0.252371, 0.34765, 0.509119, 0.778313, 1.33886", \
            "0.221574, 0.240112, 0.276866, 0.344606, 0.46337, 0.663619, 0.998276, 1.57218" \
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
            "0.0207315, 0.026563, 0.039699, 0.0693483, 0.136249, 0.287351, 0.628537, 1.39944", \
            "0.020709, 0.0265469, 0.0396925, 0.0693462, 0.136236, 0.287366, 0.628651, 1.39972", \
            "0.0209192, 0.0264613, 0.039668, 0.0693495, 0.136231, 0.287346, 0.628651, 1.39943", \
            "0.0245791, 0.0292684, 0.0407617, 0.069312, 0.136255, 0.287374, 0.628651, 1.39949", \
            "0.0316879, 0.0371933, 0.0473909, 0.0723324, 0.136221, 0.287262, 0.628658, 1.39895", \
            "0.0421351, 0.0483638, 0.0608856, 0.0845291, 0.141098, 0.287339, 0.628674, 1.39931", \
            "0.0593454, 0.0667112, 0.0811491, 0.108667, 0.161065, 0.292663, 0.628593, 1.39942", \
            "0.0866575, 0.095779, 0.1133, 0.14546, 0.204735, 0.322444, 0.632032, 1.39955", \
            "0.129933, 0.141436, 0.1634, 0.202884, 0.272165, 0.398238, 0.671731, 1.39959", \
            "0.199602, 0.21397, 0.24185, 0.291759, 0.376531, 0.523008, 0.792164, 1.44314" \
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
            "0.022609, 0.0257097, 0.0324618, 0.0471991, 0.0798429, 0.152874, 0.31749, 0.688847", \
            "0.0246473, 0.0277616, 0.0345432, 0.0493234, 0.081999, 0.155065, 0.319667, 0.691113", \
            "0.0285842, 0.0316446, 0.038402, 0.053187, 0.0858876, 0.158978, 0.323589, 0.694989", \
            "0.0345025, 0.0382249, 0.0455224, 0.0601975, 0.0928344, 0.165901, 0.330511, 0.701923", \
            "0.040376, 0.0452322, 0.0548621, 0.0725265, 0.105296, 0.178186, 0.342722, 0.714043", \
            "0.0454632, 0.0516449, 0.0640896, 0.0873003, 0.127113, 0.200041, 0.364217, 0.735359", \
            "0.048748, 0.0563869, 0.0719352, 0.101631, 0.153941, 0.238842, 0.40232, 0.772901", \
            "0.0482207, 0.0576048, 0.0767361, 0.11354, 0.180333, 0.292097, 0.469972, 0.839189", \
            "0.0395224, 0.0511523, 0.0747883, 0.120086, 0.202798, 0.346266, 0.577207, 0.95672", \
            "0.0145902, 0.0291093, 0.0585158, 0.114646, 0.216379, 0.39462, 0.693955, 1.1613" \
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
            "0.0215208, 0.0257671, 0.0353922, 0.0572386, 0.10693, 0.219122, 0.472551, 1.04418", \
            "0.0213963, 0.0257139, 0.0353817, 0.0572443, 0.106904, 0.218997, 0.472563, 1.04421", \
            "0.0228781, 0.0266546, 0.0356555, 0.0572433, 0.106933, 0.219013, 0.472506, 1.04478", \
            "0.028701, 0.03182, 0.0394898, 0.0587837, 0.106903, 0.219007, 0.472442, 1.04422", \
            "0.0382195, 0.0424397, 0.0505503, 0.0669201, 0.109821, 0.219048, 0.47256, 1.04481", \
            "0.0505515, 0.0561739, 0.0671093, 0.0866081, 0.123875, 0.22231, 0.472537, 1.04479", \
            "0.0674909, 0.0747607, 0.0891176, 0.115021, 0.158307, 0.24409, 0.474549, 1.04473", \
            "0.0921082, 0.101297, 0.119371, 0.15303, 0.210313, 0.301252, 0.503781, 1.0442", \
            "0.129291, 0.140955, 0.163671, 0.205814, 0.279664, 0.399784, 0.593477, 1.0758", \
            "0.187204, 0.202195, 0.230954, 0.283502, 0.375643, 0.531437, 0.776884, 1.2078" \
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
            "0.0329735, 0.0375509, 0.0476061, 0.0697719, 0.119226, 0.230328, 0.481068, 1.04722", \
            "0.0350762, 0.0397036, 0.049877, 0.0722128, 0.121824, 0.233024, 0.483832, 1.04996", \
            "0.0386699, 0.0433123, 0.0535545, 0.0760622, 0.125878, 0.237238, 0.48809, 1.05433", \
            "0.0448049, 0.0495109, 0.0597328, 0.0822918, 0.132291, 0.24385, 0.49484, 1.06114", \
            "0.0531249, 0.0586847, 0.070176, 0.0932103, 0.143262, 0.255002, 0.506151, 1.07258", \
            "0.0648049, 0.0716035, 0.0851556, 0.111406, 0.162769, 0.274524, 0.525801, 1.09228", \
            "0.0807332, 0.0894846, 0.106534, 0.13797, 0.195919, 0.309139, 0.560301, 1.12675", \
            "0.103509, 0.114699, 0.136452, 0.175935, 0.244959, 0.369815, 0.621282, 1.18733", \
            "0.138693, 0.152594, 0.179819, 0.229557, 0.315424, 0.461848, 0.729508, 1.29409", \
            "0.193886, 0.211119, 0.244989, 0.307163, 0.415001, 0.595146, 0.903128, 1.48295" \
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
            "0.020763, 0.0265694, 0.0397088, 0.0693513, 0.136251, 0.287366, 0.628648, 1.39946", \
            "0.0207691, 0.0265768, 0.0397093, 0.0693495, 0.136246, 0.287366, 0.628695, 1.39976", \
            "0.0208656, 0.02662, 0.0397145, 0.0693526, 0.136248, 0.287366, 0.628757, 1.39956", \
            "0.0227697, 0.0279853, 0.0402763, 0.0693598, 0.136306, 0.287361, 0.628708, 1.39952", \
            "0.0281702, 0.0332551, 0.0442158, 0.0711814, 0.136304, 0.287361, 0.62865, 1.3995", \
            "0.0375408, 0.0426736, 0.0540232, 0.0787774, 0.139528, 0.287374, 0.6287, 1.39976", \
            "0.05406, 0.0595349, 0.0712883, 0.096489, 0.152152, 0.291338, 0.628681, 1.39951", \
            "0.0808498, 0.0871081, 0.100284, 0.127112, 0.183256, 0.310217, 0.63186, 1.39976", \
            "0.121818, 0.129515, 0.145558, 0.17697, 0.237508, 0.362714, 0.657474, 1.40065", \
            "0.184393, 0.194052, 0.214282, 0.253511, 0.325083, 0.458724, 0.738535, 1.43036" \
          );
        }
      }
    }
  }
}
