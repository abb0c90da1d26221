/* Written by Crell from its own ngspice runs; header from the kit's Liberty. */
library ("crell_oai21_t1__tt_025C_1v80") {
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
  cell ("crell_oai21_t1") {
    area : 3.6135;
    cell_leakage_power : 0.279819;
    leakage_power () {
      value : 2.27256e-05;
      when : "!A&!B&!C";
    }
    leakage_power () {
      value : 0.000161279;
      when : "!A&!B&C";
    }
    leakage_power () {
      value : 0.000161291;
      when : "!A&B&!C";
    }
    leakage_power () {
      value : 0.000164133;
      when : "!A&B&C";
    }
    leakage_power () {
      value : 0.000410086;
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
      value : 0.511566;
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
      capacitance : 0.00208768;
      rise_capacitance : 0.00210932;
      fall_capacitance : 0.00206604;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : input;
      capacitance : 0.00212556;
      rise_capacitance : 0.00212724;
      fall_capacitance : 0.00212389;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("C") {
      direction : input;
      capacitance : 0.00210971;
      rise_capacitance : 0.00209933;
      fall_capacitance : 0.00212008;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "!(A&(B|C))";
      max_capacitance : 0.0842744;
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
            "0.0378448, 0.0415432, 0.0497409, 0.067895, 0.108317, 0.198839, 0.402767, 0.86296", \
            "0.0404302, 0.0441483, 0.0523933, 0.070607, 0.111094, 0.201664, 0.405631, 0.865824", \
            "0.0451893, 0.0489172, 0.057189, 0.0754526, 0.116018, 0.206665, 0.410669, 0.870871", \
            "0.0539434, 0.0576461, 0.0658805, 0.084135, 0.124737, 0.215451, 0.419521, 0.879714", \
            "0.0692572, 0.0733233, 0.0816349, 0.0997309, 0.140222, 0.230924, 0.43505, 0.895346", \
            "0.0895093, 0.094937, 0.106045, 0.127275, 0.167794, 0.258233, 0.462246, 0.92254", \
            "0.114665, 0.121941, 0.136855, 0.165386, 0.215676, 0.306562, 0.510093, 0.970163", \
            "0.145536, 0.155099, 0.17484, 0.213063, 0.280801, 0.391542, 0.594475, 1.05374", \
            "0.184212, 0.196351, 0.22176, 0.271722, 0.362134, 0.511357, 0.743639, 1.20083", \
            "0.23462, 0.249812, 0.281614, 0.344935, 0.462345, 0.661631, 0.973741, 1.46014" \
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
            "0.0441363, 0.0496565, 0.0620086, 0.0892112, 0.149131, 0.283036, 0.58529, 1.26819", \
            "0.0441313, 0.0496546, 0.0620071, 0.0892072, 0.149131, 0.283057, 0.585488, 1.26844", \
            "0.0440139, 0.0496036, 0.0619981, 0.0892134, 0.149142, 0.283036, 0.585241, 1.2684", \
            "0.0460885, 0.0510775, 0.0625862, 0.0892063, 0.149148, 0.28307, 0.585305, 1.26819", \
            "0.0542722, 0.0585222, 0.0684499, 0.0920815, 0.149158, 0.283042, 0.585255, 1.26806", \
            "0.0736641, 0.0774571, 0.0852273, 0.104956, 0.155044, 0.283064, 0.585309, 1.26833", \
            "0.101581, 0.106464, 0.116621, 0.136459, 0.17836, 0.291148, 0.585307, 1.26831", \
            "0.139662, 0.146275, 0.160057, 0.186432, 0.233035, 0.32857, 0.592593, 1.2682", \
            "0.191229, 0.200198, 0.218798, 0.254906, 0.318255, 0.421799, 0.646364, 1.27085", \
            "0.263163, 0.274722, 0.299016, 0.347327, 0.434513, 0.575378, 0.796208, 1.33798" \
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
            "0.0400375, 0.0438912, 0.0522837, 0.0704433, 0.11022, 0.198589, 0.397097, 0.844618", \
            "0.0426911, 0.0465638, 0.0549876, 0.0732049, 0.113032, 0.201442, 0.399974, 0.847509", \
            "0.0470482, 0.0509305, 0.0593892, 0.0776633, 0.117571, 0.206043, 0.404611, 0.852171", \
            "0.0540904, 0.0579481, 0.0663987, 0.0847275, 0.12473, 0.213298, 0.411933, 0.859527", \
            "0.0652503, 0.0694057, 0.0782194, 0.0965554, 0.136681, 0.225387, 0.424126, 0.871769", \
            "0.0802656, 0.0852159, 0.0954819, 0.116088, 0.157211, 0.24618, 0.44511, 0.892875", \
            "0.0984832, 0.104867, 0.117952, 0.143248, 0.190627, 0.282156, 0.481523, 0.929544", \
            "0.118228, 0.126691, 0.144017, 0.1772, 0.236668, 0.341782, 0.544702, 0.99335", \
            "0.137121, 0.148367, 0.171389, 0.215491, 0.293884, 0.425401, 0.652515, 1.10416", \
            "0.151277, 0.166118, 0.196566, 0.254934, 0.358766, 0.531348, 0.810184, 1.29563" \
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
            "0.0286958, 0.0332452, 0.0434462, 0.0664283, 0.118326, 0.235597, 0.500561, 1.09933", \
            "0.0286845, 0.0332352, 0.043448, 0.0664314, 0.118306, 0.235585, 0.500557, 1.09933", \
            "0.0286063, 0.0331807, 0.0434291, 0.0664057, 0.118347, 0.235575, 0.500607, 1.09929", \
            "0.0288563, 0.0332949, 0.0433654, 0.0663696, 0.118332, 0.235538, 0.500716, 1.09929", \
            "0.0321684, 0.0361391, 0.0454646, 0.0673038, 0.118326, 0.235641, 0.500695, 1.09932", \
            "0.040217, 0.0443694, 0.0535251, 0.0733591, 0.121067, 0.235657, 0.500603, 1.09933", \
            "0.0541751, 0.0588692, 0.0688664, 0.0896124, 0.133663, 0.240412, 0.500617, 1.09925", \
            "0.0760578, 0.0817525, 0.0937041, 0.117442, 0.164136, 0.261996, 0.506479, 1.09931", \
            "0.114952, 0.120783, 0.133368, 0.160822, 0.214526, 0.316826, 0.538374, 1.10351", \
            "0.177741, 0.184002, 0.198404, 0.228993, 0.291946, 0.408821, 0.632344, 1.14593" \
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
            "0.0416568, 0.0495476, 0.0668479, 0.104787, 0.189099, 0.378156, 0.804643, 1.76745", \
            "0.0430237, 0.0509463, 0.0683802, 0.106602, 0.191229, 0.380527, 0.807097, 1.77002", \
            "0.0463283, 0.0541538, 0.0715736, 0.109973, 0.194921, 0.384545, 0.811333, 1.77425", \
            "0.0534874, 0.0610368, 0.0781805, 0.116464, 0.201628, 0.391576, 0.81861, 1.78185", \
            "0.0664955, 0.0747467, 0.0912862, 0.129001, 0.213963, 0.404134, 0.831458, 1.79485", \
            "0.0826706, 0.0933381, 0.114225, 0.152748, 0.236772, 0.426618, 0.854087, 1.81767", \
            "0.102545, 0.11624, 0.14327, 0.192447, 0.278794, 0.467231, 0.894228, 1.85769", \
            "0.127827, 0.144921, 0.179109, 0.242497, 0.350947, 0.540794, 0.965722, 1.92839", \
            "0.162124, 0.182844, 0.224799, 0.304438, 0.444259, 0.672367, 1.09386, 2.05353", \
            "0.210602, 0.235685, 0.286451, 0.383733, 0.559691, 0.854339, 1.32436, 2.27626" \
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
            "0.0475396, 0.0579828, 0.0814626, 0.134409, 0.253722, 0.522975, 1.13162, 2.50575", \
            "0.0474388, 0.0579263, 0.0814765, 0.134381, 0.253848, 0.523161, 1.13153, 2.50546", \
            "0.0471504, 0.0577642, 0.081386, 0.13436, 0.253699, 0.523208, 1.13132, 2.5055", \
            "0.0484308, 0.0580841, 0.0810922, 0.134342, 0.253694, 0.52314, 1.13157, 2.50531", \
            "0.0562294, 0.0644015, 0.0844654, 0.13427, 0.253727, 0.523083, 1.1316, 2.50498", \
            "0.07157, 0.0812636, 0.0982289, 0.14169, 0.253941, 0.523186, 1.13161, 2.5056", \
            "0.0904544, 0.102072, 0.125139, 0.166623, 0.265203, 0.523184, 1.1316, 2.50555", \
            "0.117279, 0.131806, 0.160641, 0.21326, 0.306361, 0.536241, 1.13132, 2.50571", \
            "0.155899, 0.173499, 0.209329, 0.276171, 0.390533, 0.598636, 1.1411, 2.50508", \
            "0.215146, 0.235595, 0.278101, 0.361011, 0.507648, 0.747066, 1.22599, 2.50734" \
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
            "0.0234907, 0.0270593, 0.0349354, 0.0523907, 0.091426, 0.179185, 0.377265, 0.824568", \
            "0.0258408, 0.0294545, 0.0374237, 0.0549834, 0.094112, 0.181932, 0.380058, 0.827331", \
            "0.0300912, 0.0337154, 0.0417516, 0.0594292, 0.09868, 0.186586, 0.384749, 0.832082", \
            "0.0371918, 0.0413288, 0.0494554, 0.0671988, 0.10657, 0.19459, 0.392822, 0.840191", \
            "0.0454778, 0.0510075, 0.061729, 0.0810045, 0.120397, 0.208502, 0.406833, 0.854254", \
            "0.0544434, 0.0618191, 0.0761422, 0.101767, 0.144864, 0.232885, 0.43122, 0.878676", \
            "0.0636086, 0.0732264, 0.0921308, 0.126058, 0.182872, 0.275924, 0.474008, 0.921384", \
            "0.071655, 0.0842008, 0.108747, 0.153293, 0.228367, 0.347669, 0.549283, 0.996181", \
            "0.0754879, 0.0918358, 0.123836, 0.181768, 0.280151, 0.437444, 0.681434, 1.12755", \
            "0.069046, 0.0903421, 0.131895, 0.207313, 0.335302, 0.541661, 0.863285, 1.35907" \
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
            "0.0195249, 0.0240525, 0.0342725, 0.0572868, 0.109277, 0.226517, 0.491366, 1.08989", \
            "0.0194677, 0.0240294, 0.0342574, 0.0572816, 0.10928, 0.22654, 0.491508, 1.08953", \
            "0.0198089, 0.0240808, 0.0341934, 0.0572781, 0.109277, 0.226491, 0.4914, 1.08987", \
            "0.0234139, 0.0269794, 0.035717, 0.0573583, 0.10924, 0.226558, 0.491456, 1.08988", \
            "0.0306566, 0.0348187, 0.0430314, 0.0614837, 0.109593, 0.226532, 0.491532, 1.08995", \
            "0.0415569, 0.0466362, 0.0566608, 0.0755997, 0.116802, 0.226572, 0.491344, 1.0898", \
            "0.0578655, 0.0642428, 0.0768563, 0.0999782, 0.141233, 0.236631, 0.491479, 1.0899", \
            "0.0824276, 0.0905173, 0.106457, 0.135565, 0.186106, 0.275495, 0.501399, 1.08991", \
            "0.120198, 0.130588, 0.150781, 0.187604, 0.251365, 0.358207, 0.557366, 1.09557", \
            "0.179012, 0.192314, 0.218369, 0.265242, 0.345826, 0.479832, 0.701845, 1.1681" \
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
            "0.0567839, 0.0645144, 0.0815935, 0.119312, 0.203475, 0.392479, 0.818901, 1.78175", \
            "0.05905, 0.0668436, 0.0840608, 0.122023, 0.206424, 0.395607, 0.822132, 1.78503", \
            "0.0632969, 0.0710685, 0.0883478, 0.126504, 0.211215, 0.400646, 0.827315, 1.79021", \
            "0.0706515, 0.0783379, 0.0955108, 0.133717, 0.218695, 0.408446, 0.835354, 1.79848", \
            "0.0828468, 0.0906006, 0.107643, 0.145679, 0.23073, 0.420828, 0.848072, 1.81139", \
            "0.0986169, 0.108055, 0.127608, 0.166432, 0.251378, 0.441702, 0.869349, 1.83295", \
            "0.118478, 0.130302, 0.154053, 0.199889, 0.287678, 0.478071, 0.906064, 1.87015", \
            "0.142761, 0.158202, 0.188691, 0.245237, 0.347896, 0.542146, 0.970408, 1.93482", \
            "0.176229, 0.195643, 0.234324, 0.306041, 0.431729, 0.652858, 1.08355, 2.04821", \
            "0.226279, 0.25025, 0.298155, 0.387871, 0.545549, 0.81282, 1.28216, 2.24721" \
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
            "0.0476773, 0.0580346, 0.0814857, 0.134418, 0.253782, 0.523158, 1.13172, 2.50495", \
            "0.0476759, 0.0580517, 0.0815099, 0.134405, 0.253834, 0.523162, 1.13176, 2.50595", \
            "0.0476989, 0.0580571, 0.0814861, 0.134406, 0.253778, 0.523159, 1.13161, 2.50546", \
            "0.0479101, 0.0581707, 0.0815359, 0.134403, 0.253815, 0.523168, 1.13161, 2.50614", \
            "0.0512065, 0.0606445, 0.0826052, 0.134464, 0.253686, 0.523174, 1.13159, 2.50536", \
            "0.0620411, 0.0703218, 0.0900347, 0.138161, 0.253841, 0.52318, 1.13152, 2.50532", \
            "0.0801345, 0.0892729, 0.109399, 0.152845, 0.260443, 0.523226, 1.13149, 2.50537", \
            "0.108922, 0.119128, 0.141049, 0.187095, 0.285497, 0.531602, 1.13171, 2.50562", \
            "0.14913, 0.161129, 0.186974, 0.239636, 0.344491, 0.569708, 1.13851, 2.50519", \
            "0.204252, 0.218607, 0.24949, 0.312675, 0.434696, 0.668757, 1.19082, 2.50812" \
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
            "0.0318853, 0.0356896, 0.0439965, 0.0620522, 0.101737, 0.190047, 0.388525, 0.83604", \
            "0.0341947, 0.0380125, 0.0463382, 0.0644183, 0.104125, 0.192449, 0.390934, 0.838439", \
            "0.0384469, 0.042279, 0.0506335, 0.0687511, 0.108497, 0.196851, 0.395353, 0.842865", \
            "0.0463768, 0.0500885, 0.0583878, 0.0765366, 0.116328, 0.204721, 0.403246, 0.85079", \
            "0.0588207, 0.0633123, 0.0724155, 0.0904374, 0.130217, 0.218623, 0.417172, 0.864731", \
            "0.0735211, 0.0794264, 0.0913753, 0.113909, 0.154814, 0.243113, 0.441608, 0.889136", \
            "0.0901028, 0.0978192, 0.113521, 0.143232, 0.195467, 0.286283, 0.484494, 0.931878", \
            "0.107608, 0.117609, 0.138069, 0.177086, 0.245993, 0.359814, 0.559945, 1.00677", \
            "0.124009, 0.136936, 0.163394, 0.214086, 0.304462, 0.4545, 0.69263, 1.13836", \
            "0.135186, 0.151772, 0.18585, 0.251284, 0.368544, 0.565302, 0.878743, 1.36985" \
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
            "0.0288605, 0.0333659, 0.0435171, 0.0664329, 0.11835, 0.2356, 0.500575, 1.09931", \
            "0.0287669, 0.0333044, 0.0435016, 0.0664302, 0.118351, 0.235645, 0.500692, 1.09932", \
            "0.0283429, 0.0330052, 0.0434055, 0.0664291, 0.118348, 0.235634, 0.500701, 1.09932", \
            "0.0298979, 0.0340412, 0.0436449, 0.0662777, 0.118351, 0.235639, 0.500629, 1.09914", \
            "0.0368199, 0.0405647, 0.0487799, 0.0687932, 0.118331, 0.235559, 0.500526, 1.09928", \
            "0.048021, 0.0527558, 0.0623386, 0.0806935, 0.124098, 0.23565, 0.500677, 1.09933", \
            "0.0650381, 0.0709757, 0.0828441, 0.105228, 0.146285, 0.24425, 0.500723, 1.09926", \
            "0.0897528, 0.0975115, 0.112854, 0.141243, 0.191128, 0.280806, 0.509861, 1.09931", \
            "0.125945, 0.136149, 0.156183, 0.192939, 0.256581, 0.362858, 0.564068, 1.10422", \
            "0.179818, 0.19345, 0.219992, 0.267916, 0.349994, 0.48462, 0.706529, 1.17537" \
          );
        }
      }
    }
  }
}
