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
      capacitance : 0.00223291;
      rise_capacitance : 0.00223349;
      fall_capacitance : 0.00223233;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : input;
      capacitance : 0.002191;
      rise_capacitance : 0.00221121;
      fall_capacitance : 0.00217079;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "!(A&B)";
      max_capacitance : 0.155006;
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
            "0.0166343, 0.0193676, 0.0249645, 0.036399, 0.0600963, 0.109797, 0.214579, 0.436061, 0.904281", \
            "0.0188067, 0.0214999, 0.0270674, 0.0385398, 0.0623062, 0.112063, 0.216883, 0.438389, 0.906731", \
            "0.0223905, 0.0255101, 0.0309797, 0.0423946, 0.0661767, 0.115993, 0.220865, 0.442391, 0.910755", \
            "0.0255672, 0.029719, 0.0371437, 0.0494267, 0.0730937, 0.122896, 0.22779, 0.449339, 0.917678", \
            "0.0279031, 0.0333132, 0.0431287, 0.0596105, 0.0855615, 0.135169, 0.239972, 0.461469, 0.929793", \
            "0.028641, 0.0354147, 0.0479407, 0.0695304, 0.104012, 0.157112, 0.261544, 0.482835, 0.951129", \
            "0.026134, 0.0345837, 0.0502026, 0.0775256, 0.12259, 0.191929, 0.299932, 0.520567, 0.988429", \
            "0.0168717, 0.0274565, 0.0470141, 0.0811909, 0.138191, 0.229097, 0.365258, 0.58751, 1.05427", \
            "-0.00573041, 0.0075977, 0.0322509, 0.0751508, 0.146431, 0.26194, 0.441405, 0.705747, 1.17057", \
            "-0.0530397, -0.0364183, -0.00549899, 0.0486573, 0.138248, 0.283037, 0.512742, 0.862236, 1.37717" \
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
            "0.0149734, 0.0187725, 0.0268572, 0.0439185, 0.0799984, 0.156297, 0.317609, 0.658742, 1.38025", \
            "0.0153359, 0.0188223, 0.0268502, 0.0438843, 0.0799965, 0.156176, 0.317614, 0.658742, 1.38025", \
            "0.0185566, 0.021365, 0.0280941, 0.0439583, 0.079957, 0.156315, 0.317393, 0.658204, 1.38029", \
            "0.0255467, 0.0286374, 0.0338161, 0.0472942, 0.0802665, 0.156296, 0.317324, 0.658765, 1.38034", \
            "0.0337702, 0.0379846, 0.0455226, 0.0578844, 0.0863224, 0.156644, 0.317601, 0.658801, 1.38016", \
            "0.0452917, 0.0506962, 0.0606988, 0.0774707, 0.104288, 0.16583, 0.317729, 0.658755, 1.37971", \
            "0.0625497, 0.0691733, 0.0816673, 0.10359, 0.1388, 0.19533, 0.329806, 0.658842, 1.38034", \
            "0.089214, 0.0973675, 0.112562, 0.13981, 0.185557, 0.256768, 0.376247, 0.671414, 1.37986", \
            "0.131084, 0.141087, 0.159956, 0.193479, 0.250385, 0.343283, 0.483106, 0.741169, 1.3898", \
            "0.198085, 0.21024, 0.233708, 0.275302, 0.345683, 0.461811, 0.645045, 0.918641, 1.48728" \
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
            "0.0260638, 0.0301505, 0.0385762, 0.0559412, 0.0920252, 0.167791, 0.327548, 0.66522, 1.37928", \
            "0.0278771, 0.0319943, 0.0405026, 0.0580094, 0.0942574, 0.170147, 0.329997, 0.667707, 1.38178", \
            "0.0317552, 0.0358253, 0.0443244, 0.0619055, 0.098308, 0.174354, 0.33431, 0.672109, 1.3862", \
            "0.0389906, 0.0434453, 0.0517655, 0.0692285, 0.105672, 0.181848, 0.341928, 0.67979, 1.39394", \
            "0.0485369, 0.0541727, 0.0646625, 0.0829787, 0.119111, 0.195236, 0.355358, 0.693342, 1.40753", \
            "0.0618861, 0.0688789, 0.0819441, 0.105059, 0.143785, 0.219293, 0.37921, 0.717092, 1.43129", \
            "0.0810793, 0.0898459, 0.106064, 0.134768, 0.183305, 0.262852, 0.42169, 0.759011, 1.47296", \
            "0.109582, 0.120417, 0.140709, 0.176402, 0.236642, 0.335302, 0.497876, 0.833406, 1.54638", \
            "0.153029, 0.166519, 0.191767, 0.236179, 0.311056, 0.433747, 0.630456, 0.966195, 1.67619", \
            "0.221574, 0.238075, 0.269232, 0.324359, 0.41773, 0.569975, 0.814866, 1.2036, 1.90694" \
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
            "0.0207315, 0.0258986, 0.0367967, 0.0598175, 0.108446, 0.211254, 0.4286, 0.888441, 1.86069", \
            "0.020709, 0.0258744, 0.0367949, 0.0598021, 0.108429, 0.211265, 0.42867, 0.888344, 1.8606", \
            "0.0209192, 0.0258176, 0.0367579, 0.0598154, 0.108436, 0.21123, 0.428645, 0.888391, 1.86066", \
            "0.0245791, 0.0287028, 0.0381398, 0.0598383, 0.108439, 0.211259, 0.428651, 0.888339, 1.86066", \
            "0.0316879, 0.0365926, 0.0451726, 0.0639639, 0.108823, 0.211253, 0.428677, 0.888416, 1.86057", \
            "0.0421351, 0.0476916, 0.0582388, 0.0773626, 0.116429, 0.211835, 0.42865, 0.888382, 1.86064", \
            "0.0593454, 0.0658947, 0.0781263, 0.100294, 0.139791, 0.223578, 0.428822, 0.888277, 1.86063", \
            "0.0866575, 0.0947583, 0.109689, 0.135807, 0.181344, 0.262318, 0.444721, 0.888268, 1.86059", \
            "0.129933, 0.140189, 0.158911, 0.191205, 0.245235, 0.337724, 0.505741, 0.90597, 1.86068", \
            "0.199602, 0.212412, 0.236105, 0.276967, 0.34402, 0.453463, 0.640299, 0.997184, 1.87433" \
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
            "0.022609, 0.0253592, 0.0309865, 0.0425002, 0.0663091, 0.116138, 0.221025, 0.442607, 0.910977", \
            "0.0246473, 0.0274099, 0.0330618, 0.0446138, 0.06846, 0.11831, 0.223229, 0.444799, 0.913141", \
            "0.0285842, 0.0312956, 0.0369227, 0.0484725, 0.0723366, 0.122215, 0.227147, 0.448733, 0.917093", \
            "0.0345025, 0.0378181, 0.0440451, 0.055501, 0.0793009, 0.129149, 0.234064, 0.455645, 0.924014", \
            "0.040376, 0.0446968, 0.0528572, 0.0672847, 0.0918142, 0.141485, 0.246303, 0.467812, 0.936224", \
            "0.0454632, 0.0509585, 0.0614849, 0.0803939, 0.111982, 0.163507, 0.267941, 0.489244, 0.957405", \
            "0.048748, 0.0555434, 0.0686617, 0.0927016, 0.133966, 0.199779, 0.306433, 0.527063, 0.994844", \
            "0.0482207, 0.0565621, 0.0726908, 0.102398, 0.154516, 0.240487, 0.372733, 0.594115, 1.06073", \
            "0.0395224, 0.0498679, 0.0698144, 0.106394, 0.170631, 0.27921, 0.452494, 0.712717, 1.17733", \
            "0.0145902, 0.0274904, 0.0523235, 0.0977306, 0.176862, 0.310647, 0.530655, 0.872901, 1.38406" \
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
            "0.0215208, 0.0252828, 0.0332552, 0.0502315, 0.0862668, 0.162577, 0.323958, 0.665365, 1.38608", \
            "0.0213963, 0.0252234, 0.033229, 0.0502316, 0.0862324, 0.162585, 0.324003, 0.665299, 1.38702", \
            "0.0228781, 0.0262132, 0.0336033, 0.0502017, 0.0862524, 0.162478, 0.323983, 0.665278, 1.3869", \
            "0.028701, 0.031439, 0.0377089, 0.0523543, 0.0864058, 0.16249, 0.323835, 0.665302, 1.38682", \
            "0.0382195, 0.0419527, 0.0489506, 0.0614035, 0.0912343, 0.162863, 0.323954, 0.665155, 1.38627", \
            "0.0505515, 0.0555746, 0.0648666, 0.0808143, 0.107839, 0.170942, 0.323896, 0.665261, 1.38702", \
            "0.0674909, 0.0739798, 0.0861031, 0.107369, 0.14197, 0.199024, 0.33508, 0.665363, 1.38683", \
            "0.0921082, 0.100281, 0.115655, 0.143044, 0.188567, 0.2593, 0.380379, 0.677248, 1.38641", \
            "0.129291, 0.139651, 0.158944, 0.19313, 0.251304, 0.344745, 0.48529, 0.745443, 1.39579", \
            "0.187204, 0.200505, 0.225088, 0.268006, 0.339988, 0.459116, 0.644762, 0.920562, 1.4909" \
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
            "0.0329735, 0.0370323, 0.0454001, 0.0626822, 0.0986895, 0.174394, 0.334128, 0.671798, 1.38578", \
            "0.0350762, 0.0391786, 0.0476471, 0.0650813, 0.101242, 0.177065, 0.336851, 0.674563, 1.38864", \
            "0.0386699, 0.0427818, 0.0513069, 0.0688791, 0.105234, 0.18122, 0.341128, 0.678882, 1.39297", \
            "0.0448049, 0.0489838, 0.0574852, 0.0750855, 0.111583, 0.187758, 0.347825, 0.685657, 1.39981", \
            "0.0531249, 0.058068, 0.0677251, 0.0860176, 0.122512, 0.198836, 0.359061, 0.69701, 1.41127", \
            "0.0648049, 0.0708581, 0.0823118, 0.103368, 0.14206, 0.218318, 0.378622, 0.716715, 1.43102", \
            "0.0807332, 0.0885303, 0.102999, 0.128538, 0.173026, 0.253069, 0.413173, 0.751185, 1.46547", \
            "0.103509, 0.113478, 0.131953, 0.164225, 0.21825, 0.309724, 0.474473, 0.811957, 1.52583", \
            "0.138693, 0.151076, 0.174175, 0.214799, 0.282566, 0.392717, 0.578209, 0.919479, 1.63227", \
            "0.193886, 0.209233, 0.237955, 0.288681, 0.373735, 0.511155, 0.731696, 1.10704, 1.82008" \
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
            "0.020763, 0.0259078, 0.0368023, 0.0598193, 0.108432, 0.211293, 0.428612, 0.888331, 1.86065", \
            "0.0207691, 0.0259014, 0.0368032, 0.0598187, 0.108446, 0.211258, 0.428705, 0.888383, 1.86058", \
            "0.0208656, 0.0259497, 0.0368086, 0.0598183, 0.108444, 0.211259, 0.428643, 0.888229, 1.86089", \
            "0.0227697, 0.027373, 0.0375239, 0.0598599, 0.10843, 0.211195, 0.428646, 0.888327, 1.86068", \
            "0.0281702, 0.0326898, 0.0417433, 0.0623116, 0.108799, 0.211287, 0.428645, 0.888334, 1.86066", \
            "0.0375408, 0.0420911, 0.0515424, 0.0709425, 0.113525, 0.211863, 0.428685, 0.888374, 1.86066", \
            "0.05406, 0.0589291, 0.0687408, 0.0884605, 0.128987, 0.219405, 0.429104, 0.888355, 1.86061", \
            "0.0808498, 0.086397, 0.097461, 0.118779, 0.160191, 0.244935, 0.439811, 0.888315, 1.8607", \
            "0.121818, 0.128651, 0.142132, 0.167357, 0.213275, 0.300191, 0.479416, 0.901499, 1.86069", \
            "0.184393, 0.192964, 0.209996, 0.241705, 0.29711, 0.393724, 0.575259, 0.960103, 1.8731" \
          );
        }
      }
    }
  }
}
