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
    cell_leakage_power : 25.8976;
    leakage_power () {
      value : 0.0375328;
      when : "!A&!B";
    }
    leakage_power () {
      value : 0.0616995;
      when : "!A&B";
    }
    leakage_power () {
      value : 0.0859781;
      when : "A&!B";
    }
    leakage_power () {
      value : 103.405;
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
      capacitance : 0.00222262;
      rise_capacitance : 0.00222229;
      fall_capacitance : 0.00222295;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : input;
      capacitance : 0.00218288;
      rise_capacitance : 0.00219333;
      fall_capacitance : 0.00217243;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "!(A&B)";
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
            "0.0183455, 0.0218343, 0.0294126, 0.0459037, 0.0824654, 0.164429, 0.349301, 0.766688", \
            "0.0205907, 0.0240281, 0.0315987, 0.0481662, 0.084827, 0.166865, 0.351779, 0.769187", \
            "0.0248145, 0.0282225, 0.0356611, 0.0521989, 0.0889298, 0.17105, 0.356019, 0.773455", \
            "0.0293738, 0.0341463, 0.0431042, 0.0595536, 0.0962216, 0.178382, 0.363402, 0.78086", \
            "0.0341097, 0.040334, 0.0521327, 0.0726079, 0.109329, 0.191362, 0.376363, 0.793852", \
            "0.0388293, 0.0466827, 0.0618591, 0.0887837, 0.132809, 0.214445, 0.39918, 0.816533", \
            "0.043169, 0.0529297, 0.0719095, 0.106379, 0.164307, 0.255651, 0.439568, 0.856443", \
            "0.0457845, 0.057993, 0.0816628, 0.124774, 0.199199, 0.319023, 0.511381, 0.926867", \
            "0.0438864, 0.0592005, 0.0889068, 0.142805, 0.236171, 0.391351, 0.634169, 1.05168", \
            "0.0325089, 0.0515946, 0.0888613, 0.15661, 0.273415, 0.46919, 0.786455, 1.27315" \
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
            "0.0163834, 0.0211481, 0.0319269, 0.0562716, 0.1113, 0.235481, 0.516061, 1.14977", \
            "0.0164284, 0.0211503, 0.0319274, 0.0562736, 0.1113, 0.235481, 0.516061, 1.14977", \
            "0.0190954, 0.022867, 0.0323969, 0.0562785, 0.111302, 0.235483, 0.516061, 1.14977", \
            "0.0261222, 0.0290834, 0.0367886, 0.0576697, 0.111308, 0.235484, 0.516062, 1.14977", \
            "0.0343036, 0.039134, 0.0482605, 0.0655581, 0.11328, 0.235485, 0.516063, 1.14977", \
            "0.045803, 0.0520423, 0.0639976, 0.0849344, 0.12576, 0.237076, 0.516063, 1.14977", \
            "0.0627369, 0.0704283, 0.0856019, 0.112973, 0.158095, 0.254599, 0.516309, 1.14977", \
            "0.088882, 0.0982255, 0.116771, 0.151333, 0.210405, 0.305877, 0.536848, 1.14977", \
            "0.129818, 0.141292, 0.164032, 0.206403, 0.28148, 0.404079, 0.614081, 1.166", \
            "0.195423, 0.209294, 0.237284, 0.289504, 0.382001, 0.539542, 0.788863, 1.273" \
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
            "0.02431, 0.028607, 0.0380578, 0.0588606, 0.105214, 0.209298, 0.444163, 0.97447", \
            "0.0261166, 0.0304495, 0.0399906, 0.0609382, 0.107435, 0.211615, 0.446531, 0.976861", \
            "0.0298706, 0.0341649, 0.043715, 0.0647641, 0.111416, 0.215725, 0.450717, 0.981085", \
            "0.0362792, 0.0412192, 0.0508141, 0.071808, 0.118551, 0.222992, 0.45808, 0.988501", \
            "0.0439815, 0.0503053, 0.062598, 0.0848073, 0.131388, 0.235864, 0.471032, 1.00151", \
            "0.053829, 0.0617595, 0.0772605, 0.105538, 0.154586, 0.258725, 0.493809, 1.02428", \
            "0.0667494, 0.0766764, 0.0960553, 0.131551, 0.193051, 0.299566, 0.534024, 1.06423", \
            "0.0839785, 0.0964081, 0.120661, 0.165011, 0.24223, 0.371143, 0.60544, 1.13458", \
            "0.107501, 0.122997, 0.153302, 0.208771, 0.305239, 0.467534, 0.732951, 1.25899", \
            "0.140669, 0.159826, 0.197494, 0.266749, 0.387368, 0.590191, 0.925529, 1.48018" \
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
            "0.0197389, 0.0252204, 0.0375911, 0.0654921, 0.128523, 0.270747, 0.592083, 1.31784", \
            "0.0197088, 0.0252094, 0.0375917, 0.0654933, 0.128524, 0.270748, 0.592083, 1.31784", \
            "0.0202347, 0.0253311, 0.0375642, 0.065498, 0.128526, 0.270749, 0.592084, 1.31784", \
            "0.0244604, 0.0287035, 0.0392239, 0.065521, 0.128535, 0.270753, 0.592084, 1.31784", \
            "0.0312775, 0.0366504, 0.0467535, 0.0695142, 0.128605, 0.270752, 0.592086, 1.31784", \
            "0.0414784, 0.0476572, 0.0600367, 0.0832037, 0.134991, 0.270747, 0.592085, 1.31784", \
            "0.0580018, 0.0653381, 0.0797596, 0.107126, 0.157675, 0.278383, 0.592086, 1.31784", \
            "0.0841771, 0.0932292, 0.110696, 0.142879, 0.201841, 0.313154, 0.59801, 1.31784", \
            "0.125551, 0.136948, 0.158813, 0.198146, 0.267591, 0.392619, 0.646263, 1.31919", \
            "0.192068, 0.206284, 0.233889, 0.2834, 0.368146, 0.514964, 0.778775, 1.37624" \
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
            "0.0254749, 0.0289264, 0.0364703, 0.0529874, 0.0896366, 0.171706, 0.356669, 0.774117", \
            "0.0276065, 0.0310783, 0.0386601, 0.0552314, 0.0919294, 0.174032, 0.359012, 0.776469", \
            "0.0316933, 0.035144, 0.0427204, 0.0593097, 0.0960465, 0.178184, 0.363186, 0.780655", \
            "0.0388794, 0.0426931, 0.0502296, 0.0667238, 0.103418, 0.185551, 0.370561, 0.788026", \
            "0.047284, 0.0522229, 0.0620666, 0.0801707, 0.116636, 0.198624, 0.383566, 0.801024", \
            "0.0565393, 0.062865, 0.0756156, 0.0993801, 0.140318, 0.221846, 0.406476, 0.823747", \
            "0.0666895, 0.0745454, 0.0905701, 0.121129, 0.174814, 0.263248, 0.447012, 0.863743", \
            "0.0777701, 0.0874121, 0.107128, 0.145204, 0.214122, 0.328934, 0.519065, 0.934316", \
            "0.0890566, 0.100959, 0.125233, 0.172036, 0.257794, 0.40588, 0.643247, 1.0594", \
            "0.098635, 0.113419, 0.143522, 0.2013, 0.306686, 0.491719, 0.80028, 1.28149" \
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
            "0.0238404, 0.0285554, 0.0392668, 0.0635669, 0.118631, 0.242947, 0.523729, 1.15767", \
            "0.0237958, 0.0285386, 0.0392669, 0.0635681, 0.118631, 0.242947, 0.523729, 1.15767", \
            "0.0245934, 0.0289539, 0.0392396, 0.0635704, 0.118634, 0.242947, 0.523729, 1.15767", \
            "0.0294285, 0.0331135, 0.0420944, 0.0642459, 0.11864, 0.24295, 0.52373, 1.15767", \
            "0.0391936, 0.0435034, 0.0515771, 0.0706281, 0.119992, 0.24295, 0.52373, 1.15767", \
            "0.0517448, 0.0574417, 0.0685299, 0.0883983, 0.131099, 0.244164, 0.52373, 1.15767", \
            "0.0688319, 0.0762569, 0.0908588, 0.117254, 0.16156, 0.26049, 0.523887, 1.15767", \
            "0.0932796, 0.102678, 0.121287, 0.155674, 0.214093, 0.30998, 0.543422, 1.15767", \
            "0.129956, 0.141782, 0.165099, 0.208411, 0.284242, 0.406995, 0.618927, 1.17327", \
            "0.186783, 0.201829, 0.231201, 0.285107, 0.380164, 0.540078, 0.790989, 1.27868" \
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
            "0.0309037, 0.0351602, 0.0445376, 0.0652526, 0.111539, 0.215585, 0.450431, 0.980728", \
            "0.0329413, 0.0372555, 0.0467436, 0.0676073, 0.114023, 0.218151, 0.45304, 0.983357", \
            "0.0363336, 0.0406655, 0.050228, 0.0712418, 0.117828, 0.22208, 0.457038, 0.98739", \
            "0.04176, 0.0463679, 0.0559885, 0.0770768, 0.123836, 0.228252, 0.463316, 0.993722", \
            "0.0486471, 0.0540476, 0.0651213, 0.0871708, 0.134041, 0.238641, 0.473849, 1.00434", \
            "0.0573444, 0.064078, 0.0774106, 0.102903, 0.151996, 0.256737, 0.492105, 1.0227", \
            "0.0676105, 0.0763551, 0.0933599, 0.124483, 0.180882, 0.288583, 0.524051, 1.05473", \
            "0.0799353, 0.0912293, 0.113136, 0.152719, 0.221129, 0.34244, 0.580199, 1.11083", \
            "0.0962428, 0.11041, 0.138091, 0.188409, 0.27463, 0.419379, 0.678483, 1.2093", \
            "0.118251, 0.135883, 0.1705, 0.233833, 0.342978, 0.523603, 0.826484, 1.38221" \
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
            "0.0197662, 0.025233, 0.0375945, 0.0654921, 0.128523, 0.270747, 0.592083, 1.31784", \
            "0.0197785, 0.0252397, 0.0375973, 0.0654943, 0.128524, 0.270748, 0.592083, 1.31784", \
            "0.0199117, 0.0253072, 0.0376136, 0.0655014, 0.128527, 0.270749, 0.592084, 1.31784", \
            "0.0218971, 0.0267939, 0.038334, 0.0655486, 0.128532, 0.270753, 0.592085, 1.31784", \
            "0.0271648, 0.0320324, 0.0424836, 0.0677073, 0.128639, 0.270753, 0.592085, 1.31784", \
            "0.0362176, 0.0412741, 0.0522755, 0.0760444, 0.132498, 0.270784, 0.592085, 1.31784", \
            "0.0521418, 0.057591, 0.0691842, 0.0936949, 0.146618, 0.275978, 0.592085, 1.31784", \
            "0.0785496, 0.084631, 0.0975115, 0.123849, 0.178292, 0.297506, 0.597063, 1.31784", \
            "0.119298, 0.126637, 0.142034, 0.172552, 0.231725, 0.352468, 0.627003, 1.32041", \
            "0.180397, 0.189646, 0.209191, 0.247269, 0.317123, 0.447495, 0.716108, 1.35743" \
          );
        }
      }
    }
  }
}
