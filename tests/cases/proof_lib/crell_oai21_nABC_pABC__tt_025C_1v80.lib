/* Written by Crell from its own ngspice runs; header from the kit's Liberty. */
library ("crell_oai21_nABC_pABC__tt_025C_1v80") {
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
  cell ("crell_oai21_nABC_pABC") {
    area : 3.6135;
    cell_leakage_power : 1.52445;
    leakage_power () {
      value : 1.44852e-05;
      when : "!A&!B&!C";
    }
    leakage_power () {
      value : 8.08437e-05;
      when : "!A&!B&C";
    }
    leakage_power () {
      value : 8.08437e-05;
      when : "!A&B&!C";
    }
    leakage_power () {
      value : 8.08437e-05;
      when : "!A&B&C";
    }
    leakage_power () {
      value : 0.000122504;
      when : "A&!B&!C";
    }
    leakage_power () {
      value : 4.05693;
      when : "A&!B&C";
    }
    leakage_power () {
      value : 5.38171;
      when : "A&B&!C";
    }
    leakage_power () {
      value : 2.75657;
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
      capacitance : 0.00215953;
      rise_capacitance : 0.00215841;
      fall_capacitance : 0.00216066;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : input;
      capacitance : 0.00211398;
      rise_capacitance : 0.00213881;
      fall_capacitance : 0.00208916;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("C") {
      direction : input;
      capacitance : 0.0021015;
      rise_capacitance : 0.00211561;
      fall_capacitance : 0.00208739;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "!(A&(B|C))";
      max_capacitance : 0.094882;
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
            "0.0184694, 0.0218199, 0.0290914, 0.0448954, 0.0799058, 0.158347, 0.33518, 0.734082", \
            "0.0209891, 0.0242954, 0.0315688, 0.0474593, 0.0825804, 0.161085, 0.337944, 0.73691", \
            "0.0257532, 0.0289455, 0.0361114, 0.0519982, 0.087217, 0.16582, 0.342774, 0.741726", \
            "0.0317545, 0.0361716, 0.044466, 0.060185, 0.0953834, 0.174094, 0.351073, 0.75011", \
            "0.0384832, 0.0444235, 0.0555967, 0.0748206, 0.109931, 0.1886, 0.365637, 0.764713", \
            "0.0454385, 0.0533277, 0.0683359, 0.0943153, 0.135901, 0.214246, 0.391182, 0.790264", \
            "0.0521137, 0.0621888, 0.0818369, 0.116657, 0.172916, 0.259692, 0.436124, 0.834963", \
            "0.0578087, 0.0703182, 0.0951053, 0.140436, 0.215993, 0.331999, 0.515477, 0.91347", \
            "0.0608021, 0.0760821, 0.106762, 0.16389, 0.262642, 0.41906, 0.652373, 1.05173", \
            "0.0578042, 0.0761501, 0.113572, 0.18441, 0.309487, 0.515717, 0.831241, 1.29547" \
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
            "0.0272158, 0.0322855, 0.0433742, 0.0673075, 0.119649, 0.236714, 0.50083, 1.09852", \
            "0.0272728, 0.0322892, 0.0433713, 0.0673188, 0.119664, 0.236721, 0.501094, 1.0985", \
            "0.0297412, 0.0338649, 0.0437705, 0.0673172, 0.119662, 0.236717, 0.501023, 1.09853", \
            "0.0365821, 0.0397131, 0.0478594, 0.0684863, 0.11966, 0.236693, 0.501097, 1.0981", \
            "0.0511979, 0.0537735, 0.0590513, 0.0759372, 0.121332, 0.236715, 0.50109, 1.09856", \
            "0.0701627, 0.0735167, 0.0807884, 0.0952312, 0.132968, 0.237989, 0.501108, 1.09855", \
            "0.0959862, 0.100526, 0.110381, 0.129665, 0.164674, 0.253983, 0.5012, 1.09857", \
            "0.131687, 0.137511, 0.150596, 0.176979, 0.22327, 0.303809, 0.519284, 1.09841", \
            "0.18329, 0.190148, 0.206284, 0.241063, 0.30479, 0.406983, 0.593028, 1.11224", \
            "0.261155, 0.268857, 0.287735, 0.330522, 0.415168, 0.555703, 0.769592, 1.21139" \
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
            "0.0323342, 0.0365382, 0.0456076, 0.0650861, 0.1076, 0.20198, 0.414014, 0.892128", \
            "0.0346858, 0.0389093, 0.0480156, 0.0675698, 0.110171, 0.204621, 0.416692, 0.894804", \
            "0.0390555, 0.043277, 0.0524041, 0.0720266, 0.114735, 0.209282, 0.421426, 0.899545", \
            "0.0472584, 0.0513238, 0.060373, 0.0800083, 0.122806, 0.21747, 0.429697, 0.90789", \
            "0.0607435, 0.0654988, 0.0750547, 0.0943372, 0.137113, 0.231861, 0.444179, 0.922423", \
            "0.0776319, 0.0837725, 0.0961608, 0.119459, 0.162575, 0.257207, 0.469557, 0.947899", \
            "0.0989148, 0.106778, 0.122742, 0.153027, 0.206435, 0.302038, 0.514102, 0.99236", \
            "0.126348, 0.136271, 0.156547, 0.195456, 0.26491, 0.380632, 0.592631, 1.07027", \
            "0.162238, 0.174754, 0.200418, 0.249852, 0.339041, 0.489621, 0.731487, 1.20742", \
            "0.209844, 0.225622, 0.258078, 0.32077, 0.43421, 0.627937, 0.942656, 1.44915" \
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
            "0.0276462, 0.0325251, 0.0434638, 0.0679859, 0.123282, 0.248129, 0.529864, 1.16652", \
            "0.027589, 0.0324938, 0.0434412, 0.0679805, 0.123313, 0.248108, 0.53001, 1.16623", \
            "0.0270969, 0.0322291, 0.0433657, 0.0679813, 0.123318, 0.248082, 0.529847, 1.16641", \
            "0.0283574, 0.0328774, 0.0433527, 0.0678652, 0.123303, 0.248082, 0.52999, 1.16642", \
            "0.0350137, 0.0389268, 0.0478338, 0.0696073, 0.123231, 0.248092, 0.530036, 1.16631", \
            "0.0455931, 0.0507358, 0.0609373, 0.0802767, 0.127493, 0.248097, 0.529857, 1.16647", \
            "0.0614516, 0.0679218, 0.0806122, 0.104252, 0.147346, 0.254182, 0.529986, 1.16641", \
            "0.0852407, 0.093318, 0.109373, 0.138968, 0.191037, 0.286275, 0.535713, 1.16639", \
            "0.121708, 0.132044, 0.15233, 0.189442, 0.254475, 0.364587, 0.581768, 1.16838", \
            "0.178566, 0.192126, 0.218214, 0.265199, 0.346319, 0.48386, 0.713279, 1.22464" \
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
            "0.0494894, 0.056212, 0.0710145, 0.10361, 0.176074, 0.338351, 0.703958, 1.529", \
            "0.0509453, 0.0577246, 0.072624, 0.105345, 0.177921, 0.340276, 0.705923, 1.53096", \
            "0.0540961, 0.0608979, 0.0758689, 0.108714, 0.181442, 0.343919, 0.709641, 1.5347", \
            "0.0605504, 0.0673038, 0.0822231, 0.115083, 0.187919, 0.350519, 0.716345, 1.54143", \
            "0.0731159, 0.0797917, 0.0943962, 0.127005, 0.199707, 0.362336, 0.728221, 1.5534", \
            "0.0898, 0.0983877, 0.115761, 0.1491, 0.221192, 0.383455, 0.749232, 1.5744", \
            "0.108688, 0.119694, 0.142013, 0.184365, 0.260321, 0.421377, 0.78643, 1.61123", \
            "0.129296, 0.143063, 0.171343, 0.225722, 0.32257, 0.489841, 0.852802, 1.67634", \
            "0.152016, 0.168763, 0.203509, 0.27159, 0.395766, 0.605186, 0.971745, 1.79183", \
            "0.17736, 0.197568, 0.239498, 0.322286, 0.477157, 0.746169, 1.18334, 1.99795" \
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
            "0.0514423, 0.0605367, 0.0810131, 0.127215, 0.231409, 0.46665, 0.997382, 2.19573", \
            "0.0514592, 0.0605203, 0.0810112, 0.127217, 0.231473, 0.466614, 0.997006, 2.19563", \
            "0.0513689, 0.060443, 0.0809939, 0.127216, 0.231527, 0.466372, 0.997153, 2.1955", \
            "0.0516299, 0.0603825, 0.0808047, 0.127192, 0.231445, 0.466654, 0.997477, 2.19543", \
            "0.0577123, 0.0654326, 0.0836476, 0.127367, 0.231401, 0.46663, 0.996989, 2.19564", \
            "0.0721454, 0.080916, 0.0969254, 0.135645, 0.232313, 0.466685, 0.996876, 2.19556", \
            "0.0901644, 0.10107, 0.122547, 0.161754, 0.247395, 0.467262, 0.99668, 2.19535", \
            "0.115233, 0.12903, 0.156328, 0.206327, 0.293318, 0.488837, 0.997442, 2.19533", \
            "0.149315, 0.166691, 0.201223, 0.26544, 0.375535, 0.563485, 1.02103, 2.19549", \
            "0.198427, 0.219505, 0.262217, 0.342964, 0.484634, 0.715995, 1.13312, 2.21023" \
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
            "0.031185, 0.0350365, 0.043488, 0.062155, 0.103864, 0.197633, 0.409262, 0.887169", \
            "0.0338451, 0.0377793, 0.0463565, 0.0651612, 0.106983, 0.20081, 0.412467, 0.890356", \
            "0.0382436, 0.0422382, 0.0509475, 0.0699357, 0.111914, 0.205848, 0.417592, 0.89548", \
            "0.0453147, 0.0494197, 0.0582302, 0.0773911, 0.119585, 0.21368, 0.425494, 0.903497", \
            "0.0550317, 0.0599453, 0.0699473, 0.0897921, 0.132232, 0.226561, 0.438544, 0.916569", \
            "0.0675234, 0.0738086, 0.0862083, 0.109568, 0.153942, 0.248633, 0.460873, 0.939061", \
            "0.0825884, 0.0909543, 0.10727, 0.136925, 0.189176, 0.286902, 0.499619, 0.978117", \
            "0.0999225, 0.111286, 0.133212, 0.172415, 0.238628, 0.351224, 0.566961, 1.04602", \
            "0.118793, 0.134363, 0.164134, 0.21667, 0.303775, 0.444191, 0.683338, 1.16426", \
            "0.139432, 0.160336, 0.200286, 0.270615, 0.3863, 0.569129, 0.860034, 1.36944" \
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
            "0.0169778, 0.0217703, 0.0326171, 0.0570881, 0.112369, 0.237063, 0.518687, 1.15507", \
            "0.0169911, 0.0217761, 0.0326207, 0.057085, 0.112365, 0.237033, 0.518768, 1.15505", \
            "0.0171105, 0.0218386, 0.0326332, 0.057096, 0.112373, 0.237022, 0.518796, 1.15496", \
            "0.0187705, 0.0230299, 0.033155, 0.0571297, 0.112372, 0.237033, 0.518692, 1.15501", \
            "0.0237503, 0.0278462, 0.0368886, 0.0588673, 0.112427, 0.237031, 0.518799, 1.15509", \
            "0.0323763, 0.0367559, 0.0462012, 0.0666068, 0.11577, 0.237046, 0.518758, 1.15498", \
            "0.0463321, 0.0514157, 0.0620047, 0.0835802, 0.129274, 0.241656, 0.518726, 1.15509", \
            "0.0686235, 0.0746444, 0.0870796, 0.11156, 0.159837, 0.262583, 0.523242, 1.15493", \
            "0.104186, 0.111354, 0.126323, 0.155335, 0.209871, 0.316256, 0.552454, 1.15739", \
            "0.159543, 0.168304, 0.186785, 0.22272, 0.288067, 0.406418, 0.640775, 1.19309" \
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
            "0.062449, 0.069122, 0.0838558, 0.116381, 0.18879, 0.351034, 0.716617, 1.54166", \
            "0.0648361, 0.0715434, 0.0863352, 0.118932, 0.191407, 0.3537, 0.719311, 1.54433", \
            "0.0688981, 0.0756333, 0.0904857, 0.123175, 0.195751, 0.358119, 0.723774, 1.5488", \
            "0.0754219, 0.082163, 0.0970346, 0.129794, 0.202481, 0.364965, 0.730688, 1.55576", \
            "0.0861099, 0.0928349, 0.107686, 0.140464, 0.21325, 0.375861, 0.741711, 1.56686", \
            "0.099998, 0.107983, 0.124734, 0.158547, 0.231423, 0.3942, 0.760207, 1.58545", \
            "0.116097, 0.125832, 0.145987, 0.18589, 0.262942, 0.425943, 0.792177, 1.61766", \
            "0.133962, 0.146227, 0.171363, 0.220113, 0.311204, 0.481598, 0.848067, 1.67369", \
            "0.154916, 0.170047, 0.201231, 0.26179, 0.372852, 0.571774, 0.946226, 1.77187", \
            "0.179029, 0.19758, 0.235898, 0.310724, 0.44832, 0.689595, 1.11441, 1.94424" \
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
            "0.0515031, 0.0605352, 0.0810213, 0.127215, 0.231523, 0.46669, 0.997492, 2.19573", \
            "0.0515053, 0.0605457, 0.0810203, 0.127212, 0.231484, 0.466651, 0.997498, 2.19582", \
            "0.0515144, 0.0605384, 0.0810202, 0.127211, 0.23149, 0.46666, 0.99731, 2.19575", \
            "0.0516259, 0.0606247, 0.08104, 0.127205, 0.231517, 0.466678, 0.99696, 2.19571", \
            "0.0549232, 0.0632936, 0.0825472, 0.127347, 0.231519, 0.466694, 0.997543, 2.19574", \
            "0.0656275, 0.0732977, 0.0906282, 0.132367, 0.232235, 0.466682, 0.997217, 2.19546", \
            "0.0839196, 0.0923241, 0.110643, 0.149513, 0.241657, 0.46738, 0.997158, 2.19564", \
            "0.111314, 0.121192, 0.142001, 0.184692, 0.272287, 0.481635, 0.997533, 2.19575", \
            "0.147856, 0.159839, 0.185231, 0.235794, 0.333809, 0.530764, 1.01451, 2.1959", \
            "0.197165, 0.21199, 0.242923, 0.304964, 0.421872, 0.639174, 1.087, 2.20881" \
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
            "0.0407207, 0.0448056, 0.0536813, 0.0729419, 0.115277, 0.209545, 0.421522, 0.899608", \
            "0.0434392, 0.0475346, 0.056435, 0.0757179, 0.118072, 0.212355, 0.424335, 0.902416", \
            "0.0480403, 0.0521624, 0.061097, 0.080431, 0.122829, 0.217136, 0.429134, 0.907208", \
            "0.0555082, 0.0596342, 0.0686099, 0.0880184, 0.130491, 0.22486, 0.436889, 0.91496", \
            "0.067553, 0.0719581, 0.0812288, 0.100702, 0.143297, 0.237766, 0.44986, 0.928013", \
            "0.084398, 0.0896187, 0.100395, 0.121972, 0.165333, 0.260018, 0.472249, 0.950479", \
            "0.106229, 0.112923, 0.126552, 0.152785, 0.202074, 0.298605, 0.511165, 0.989539", \
            "0.13303, 0.141875, 0.159829, 0.193946, 0.255003, 0.363985, 0.578812, 1.05763", \
            "0.165435, 0.177212, 0.201085, 0.24623, 0.325843, 0.459994, 0.695625, 1.17608", \
            "0.205442, 0.220931, 0.252412, 0.31201, 0.416786, 0.590493, 0.874793, 1.38153" \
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
            "0.0276051, 0.0324958, 0.04345, 0.0679935, 0.123314, 0.248112, 0.530072, 1.1665", \
            "0.0275935, 0.0324882, 0.0434459, 0.0679853, 0.123317, 0.248116, 0.530008, 1.16652", \
            "0.027549, 0.0324582, 0.043429, 0.0679843, 0.123306, 0.2481, 0.53006, 1.16652", \
            "0.027981, 0.0327187, 0.0434601, 0.0679565, 0.123296, 0.24808, 0.530002, 1.16653", \
            "0.0315781, 0.0358065, 0.0457125, 0.0689613, 0.123314, 0.248108, 0.530041, 1.16652", \
            "0.0398589, 0.0442638, 0.053879, 0.074895, 0.125841, 0.248138, 0.530048, 1.16652", \
            "0.054028, 0.0589397, 0.0693341, 0.0910157, 0.137571, 0.251991, 0.530048, 1.16651", \
            "0.0762011, 0.0821166, 0.0943652, 0.118693, 0.167203, 0.271462, 0.534031, 1.16657", \
            "0.110326, 0.117696, 0.132811, 0.162064, 0.216846, 0.323638, 0.561792, 1.1687", \
            "0.162173, 0.17169, 0.191076, 0.227754, 0.29389, 0.413316, 0.6484, 1.20365" \
          );
        }
      }
    }
  }
}
